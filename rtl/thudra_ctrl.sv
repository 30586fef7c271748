// Thudra control logic

`timescale 1ns / 1ps

module thudra_ctrl (
    input  logic        rst_n,
    input  logic        clk_ref,
    input  logic        clk_div,

    // Register port, on clk_ref
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // Status
    output logic        lock,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        ref_lost,

    // To the analog blocks
    output logic [3:0]  p,
    output logic [3:0]  band,
    output logic        mode_a,
    output logic        mode_b,
    output logic [2:0]  tail,
    output logic [4:0]  code,
    output logic [11:0] res,
    output logic        preset,
    output logic        preset_low,
    output logic        preset_high,
    output logic        en,

    // From the analog blocks
    input  logic        early,
    input  logic        charge_up,
    input  logic        phase_error
);

    // Release reset in each domain through two flops
    logic rst_ref_n;
    logic rst_div_n;

    thudra_sync reset_ref_synchroniser (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));
    thudra_sync reset_div_synchroniser (.clk(clk_div), .rst_n(rst_n), .d(1'b1), .q(rst_div_n));

    // Registers and channel arithmetic
    logic        enable, spread_on, cancel_on, adapt_on, restart, research, math_start, math_busy;
    logic        mode;
    logic [24:0] word, target;
    logic [9:0]  depth;
    logic [15:0] half_period, step;
    logic [24:0] spread_word;
    logic [15:0] spread_half_period;
    logic        spread_enable;
    logic [4:0]  base_low, base_high, pump_trim;
    logic [2:0]  tail_start, adapt_step;
    logic [11:0] gain_start_low, gain_start_high;
    logic [12:0] gain_start, gain_div, gain_ref;
    logic        early_ref;
    logic        gain_valid;

    logic        lock_ref, unreachable, mode_fail, lost_div, lost_ref;
    logic [3:0]  state;
    logic [1:0]  tries;
    logic [11:0] count;

    thudra_regs registers (
        .clk_ref(clk_ref), .rst_n(rst_ref_n),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .enable(enable), .spread_on(spread_on), .cancel_on(cancel_on), .adapt_on(adapt_on),
        .word(word), .mode(mode), .depth(depth), .half_period(half_period),
        .base_low(base_low), .base_high(base_high), .tail_start(tail_start),
        .gain_start_low(gain_start_low), .gain_start_high(gain_start_high), .adapt_step(adapt_step),
        .restart(restart), .research(research), .math_start(math_start),
        .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail), .ref_lost(lost_ref),
        .unreachable(unreachable), .mode_fail(mode_fail), .early(early_ref),
        .math_busy(math_busy), .state(state), .tries(tries), .band(band),
        .pump_code(pump_trim), .gain_valid(gain_valid), .gain(gain_ref), .last_count(count)
    );

    thudra_channel_math channel_math (
        .clk_ref(clk_ref), .rst_n(rst_ref_n), .start(math_start),
        .word(word), .mode(mode), .spread_on(spread_on), .depth(depth),
        .half_period(half_period), .base_low(base_low), .base_high(base_high),
        .busy(math_busy), .target(target), .step(step), .pump_code(pump_trim),
        .spread_word(spread_word), .spread_half_period(spread_half_period), .spread_enable(spread_enable)
    );

    // Scale the start gain by the pump code
    // The gain the cancellation needs is the pump current times the oscillator period over the
    // DAC's charge a code, so it follows the pump code. Each mode's register holds it per pump
    // code step at the mode's centre channel, with 10 fraction bits.
    logic [16:0] gain_start_product;

    assign gain_start_product = (mode ? gain_start_high : gain_start_low) * pump_trim;
    assign gain_start = gain_start_product[16:15] != 0 ? 13'h1FFF : gain_start_product[14:2];

    thudra_sync early_synchroniser (.clk(clk_ref), .rst_n(rst_ref_n), .d(early), .q(early_ref));

    // Sequencer, counter and lock detector
    logic       pump_on, modulator_run, lock_enable;
    logic       sequencer_start, lock_start, count_busy, count_done, count_stalled;
    logic [9:0] sequencer_window, lock_window;

    thudra_sequencer sequencer (
        .clk_ref(clk_ref), .rst_n(rst_ref_n),
        .enable(enable), .restart(restart), .mode(mode), .tail_start(tail_start),
        .math_busy(math_busy), .target(target), .ref_lost(lost_ref), .research(research),
        .count_start(sequencer_start), .count_window(sequencer_window),
        .count_busy(count_busy), .count_done(count_done), .count(count),
        .en(en), .preset(preset), .preset_low(preset_low), .preset_high(preset_high), .band(band), .mode_a(mode_a), .mode_b(mode_b), .tail(tail),
        .pump_on(pump_on), .modulator_run(modulator_run), .lock_enable(lock_enable),
        .cal_done(cal_done), .cal_fail(cal_fail), .unreachable(unreachable),
        .mode_fail(mode_fail), .state(state), .tries(tries)
    );

    // The lock detector owns the counter once the sequencer has handed over. Its window is
    // dropped when the sequencer takes the counter back, so a restart does not wait for it.
    logic lock_enable_last;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) lock_enable_last <= 1'b0;
        else            lock_enable_last <= lock_enable;
    end

    thudra_cycle_counter cycle_counter (
        .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .clk_div(clk_div), .rst_div_n(rst_div_n),
        .start(lock_enable ? lock_start : sequencer_start), .abort(lock_enable_last && !lock_enable),
        .window(lock_enable ? lock_window : sequencer_window),
        .busy(count_busy), .done(count_done), .count(count), .stalled(count_stalled)
    );

    thudra_lock_detect lock_detect (
        .clk_ref(clk_ref), .rst_n(rst_ref_n), .enable(lock_enable), .phase_error(phase_error),
        .count_start(lock_start), .count_window(lock_window), .count_busy(count_busy),
        .count_done(count_done), .count(count), .count_stalled(count_stalled), .lock(lock_ref)
    );

    // Reference watchdog
    thudra_ref_watchdog watchdog (
        .clk_ref(clk_ref), .rst_ref_n(rst_ref_n), .clk_div(clk_div), .rst_div_n(rst_div_n),
        .lost(lost_div), .lost_ref(lost_ref)
    );

    // Pass the run controls and the profile settings to clk_div
    // The three controls are independent levels and go through two flops each. The profile's
    // settings leave the channel arithmetic together with the step made from them and cross in
    // one handshake, so the profile never pairs a new half-period with an old step.
    logic        modulator_run_div, cancel_run_div, spread_on_div, adapt_on_div;
    logic [24:0] word_div;
    logic [15:0] step_div, half_period_div;
    logic [12:0] gain_start_div;
    logic [2:0]  adapt_step_div;
    logic        settings_valid;

    thudra_sync #(.WIDTH(3)) control_synchroniser (
        .clk(clk_div), .rst_n(rst_div_n),
        .d({modulator_run, modulator_run && cancel_on, adapt_on}),
        .q({modulator_run_div, cancel_run_div, adapt_on_div})
    );

    thudra_handshake #(.WIDTH(74)) settings_handshake (
        .src_clk(clk_ref), .src_rst_n(rst_ref_n),
        .src_data({spread_word, step, spread_half_period, spread_enable, gain_start, adapt_step}),
        .dst_clk(clk_div), .dst_rst_n(rst_div_n),
        .dst_data({word_div, step_div, half_period_div, spread_on_div, gain_start_div, adapt_step_div}),
        .dst_valid(settings_valid)
    );

    // Modulator with the spread profile
    // The modulator is held in reset, which gives divide-by-16, until the sequencer starts it.
    logic [24:0]       profile_word /*verilator public_flat_rd*/;
    // The residue carries 9 fraction bits, because its rounding error reaches the loop
    // uncancelled and unshaped.
    localparam int RESIDUE_FRACTION = 9;
    logic signed [RESIDUE_FRACTION+2:0] residue;
    logic              mash_rst_n;

    assign mash_rst_n = rst_div_n && modulator_run_div && settings_valid;

    thudra_spread_profile spread_profile (
        .clk_div(clk_div), .rst_n(rst_div_n), .clear(!modulator_run_div),
        .enable(spread_on_div), .word(word_div), .step(step_div), .half_period(half_period_div),
        .profile_word(profile_word)
    );

    mash111 #(.RESIDUE_FRACTION(RESIDUE_FRACTION)) modulator (
        .clk_div(clk_div), .rst_n(mash_rst_n), .word(profile_word), .p(p), .residue(residue)
    );

    // Cancellation
    thudra_cancel #(.RESIDUE_FRACTION(RESIDUE_FRACTION)) cancel (
        .clk_div(clk_div), .rst_n(rst_div_n), .run(cancel_run_div), .adapt(adapt_on_div),
        .hold(lost_div), .residue(residue), .gain_start(gain_start_div),
        .adapt_step(adapt_step_div), .charge_up(charge_up), .res(res), .gain(gain_div)
    );

    thudra_handshake #(.WIDTH(13)) gain_handshake (
        .src_clk(clk_div), .src_rst_n(rst_div_n), .src_data(gain_div),
        .dst_clk(clk_ref), .dst_rst_n(rst_ref_n), .dst_data(gain_ref), .dst_valid(gain_valid)
    );

    // Outputs
    // The watchdog flag comes straight from clk_div, because clk_ref is stopped when it matters.
    assign lock = lock_ref && !lost_div;
    assign ref_lost = lost_div;
    assign code = (pump_on && !lost_div) ? pump_trim : 5'd0;

endmodule
