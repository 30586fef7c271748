// Start-up sequencer and band search

`timescale 1ns / 1ps

module thudra_sequencer #(
    parameter int BIAS_CYCLES = 250,
    parameter int OFF_CYCLES = 8,
    parameter int START_CYCLES = 8,
    parameter int RAMP_CYCLES = 6,
    parameter int RUN_IN_CYCLES = 16,
    parameter int GUARD_CYCLES = 4,
    // 1 us after each preset level change, twice the preset's 0.5 us settling to 2 mV
    parameter int LEVEL_GUARD_CYCLES = 125,
    // 20 cycles give the divider the channel modulus for at least 8 reference cycles, after the
    // control synchroniser, the settings handshake and the modulator's own reset and pipeline
    parameter int LEAD_CYCLES = 20,
    parameter int SETTLE_CYCLES = 500,
    parameter int SHORT_WINDOW = 125,
    parameter int LEVEL_WINDOW = 250,
    parameter int LOW_MODE_MIN = 125,
    parameter int MODE_SPLIT = 184,
    parameter int HIGH_MODE_MAX = 257
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic        mode,
    input  logic [2:0]  tail_start,
    input  logic        math_busy,
    input  logic [24:0] target,
    input  logic        ref_lost,
    input  logic        research,

    output logic        count_start,
    output logic [9:0]  count_window,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic [11:0] count,

    output logic        en,
    output logic        preset,
    output logic        preset_low,
    output logic        preset_high,
    output logic [3:0]  band,
    output logic        mode_a,
    output logic        mode_b,
    output logic [2:0]  tail,
    output logic        pump_on,
    output logic        modulator_run,
    output logic        lock_enable,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        unreachable,
    output logic        mode_fail,
    output logic [3:0]  state,
    output logic [1:0]  tries
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] BIAS = 4'd1;
    localparam logic [3:0] MODE_OFF = 4'd2;
    localparam logic [3:0] MODE_START = 4'd3;
    localparam logic [3:0] MODE_CHECK = 4'd4;
    localparam logic [3:0] SEARCH = 4'd5;
    localparam logic [3:0] COMPARE = 4'd6;
    localparam logic [3:0] SETTLE = 4'd7;
    localparam logic [3:0] RUN = 4'd8;
    localparam logic [3:0] FAIL = 4'd9;

    localparam logic [3:0] MIDDLE_CODE = 4'd8;
    localparam logic [2:0] TAIL_FULL = 3'd7;

    logic [9:0]         timer;
    logic               measuring;
    logic               mode_q;
    logic [1:0]         bit_index;
    logic [1:0]         compare_step;
    logic [1:0]         release_step;
    logic [11:0]        count_first;
    logic signed [25:0] error_lower;
    logic [19:0]        target_short;

    // Scale the target to the 1 us count, 125 N / 16, in units of 2^-12 of a count
    logic [12:0] target_rounded;
    logic [19:0] target_product;

    assign target_rounded = 13'((target + 25'd2048) >> 12);
    assign target_product = 20'({target_rounded, 7'd0}) - 20'({target_rounded, 1'b0}) - 20'(target_rounded);

    // Compare a count with the target, and a code's range sum (two 2 us counts) with four times it
    logic [3:0]         trial;
    logic [3:0]         code_kept;
    logic               count_above;
    logic [23:0]        count_scaled;
    logic [12:0]        range_sum;
    logic signed [25:0] error_now;
    logic [25:0]        error_now_magnitude;
    logic [25:0]        error_lower_magnitude;
    logic [21:0]        reach_limit;
    logic               lower_nearer;
    logic [25:0]        nearer_magnitude;
    logic               mode_counted;

    assign trial = band;
    assign count_scaled = {count, 12'd0};
    assign count_above = count_scaled > 24'(target_short);
    assign code_kept = count_above ? trial : trial & ~(4'd1 << bit_index);
    assign range_sum = 13'(count_first) + 13'(count);
    assign error_now = $signed({1'b0, range_sum, 12'd0}) - $signed({4'b0000, target_short, 2'b00});
    assign error_now_magnitude = error_now < 0 ? 26'(-error_now) : 26'(error_now);
    assign error_lower_magnitude = error_lower < 0 ? 26'(-error_lower) : 26'(error_lower);

    // The nearer code's range middle must lie within 1/128 of the target (0.78%), which is half a
    // bank step and one count of the 4 us range sum with a little margin.
    assign reach_limit = 22'({target_short, 2'b00} >> 7);
    assign lower_nearer = error_lower_magnitude <= error_now_magnitude;
    assign nearer_magnitude = lower_nearer ? error_lower_magnitude : error_now_magnitude;

    assign mode_counted = mode_q ? (count >= 12'(MODE_SPLIT) && count <= 12'(HIGH_MODE_MAX))
                                 : (count >= 12'(LOW_MODE_MIN) && count < 12'(MODE_SPLIT));

    logic timer_done;
    assign timer_done = timer == '0;

    // Start a window once the guard time is over and the counter is free
    logic measure_now;
    assign measure_now = timer_done && !measuring && !count_busy && !count_start;

    // Restart the mode on request, or when the reference drops out before the band is chosen
    logic restart_now;
    assign restart_now = (restart && state != IDLE && state != BIAS)
                         || (ref_lost && state >= MODE_OFF && state <= COMPARE);

    // Search again, keeping the mode, when the target moves with the spread
    logic research_now;
    assign research_now = research && state >= SEARCH && state <= RUN;

    // Start a counting window
    task automatic start_window(input logic [9:0] length);
        count_start  <= 1'b1;
        count_window <= length;
        measuring    <= 1'b1;
    endtask

    // Stop the oscillator and the pump and hold the failure
    task automatic fail_calibration();
        state    <= FAIL;
        cal_fail <= 1'b1;
        mode_a   <= 1'b0;
        mode_b   <= 1'b0;
        tail     <= '0;
        pump_on  <= 1'b0;
    endtask

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            timer            <= '0;
            measuring        <= 1'b0;
            mode_q           <= 1'b0;
            bit_index        <= '0;
            compare_step     <= '0;
            release_step     <= '0;
            count_first      <= '0;
            error_lower      <= '0;
            target_short     <= '0;
            count_start      <= 1'b0;
            count_window     <= '0;
            en               <= 1'b0;
            preset           <= 1'b0;
            preset_low       <= 1'b0;
            preset_high      <= 1'b0;
            band             <= MIDDLE_CODE;
            mode_a           <= 1'b0;
            mode_b           <= 1'b0;
            tail             <= '0;
            pump_on          <= 1'b0;
            modulator_run    <= 1'b0;
            lock_enable      <= 1'b0;
            cal_done         <= 1'b0;
            cal_fail         <= 1'b0;
            unreachable      <= 1'b0;
            mode_fail        <= 1'b0;
            tries            <= '0;
        end else begin
            count_start <= 1'b0;
            if (!timer_done) timer <= timer - 1'b1;

            if (!enable || restart_now) begin
                // Clear the search and its results
                measuring     <= 1'b0;
                band          <= MIDDLE_CODE;
                preset_low    <= 1'b0;
                preset_high   <= 1'b0;
                mode_a        <= 1'b0;
                mode_b        <= 1'b0;
                tail          <= '0;
                modulator_run <= 1'b0;
                lock_enable   <= 1'b0;
                cal_done      <= 1'b0;
                cal_fail      <= 1'b0;
                unreachable   <= 1'b0;
                mode_fail     <= 1'b0;
                tries         <= '0;

                if (!enable) begin
                    // Switch everything off
                    state   <= IDLE;
                    en      <= 1'b0;
                    preset  <= 1'b0;
                    pump_on <= 1'b0;
                end else begin
                    // Start the mode again from zero tail, keeping the bias
                    state   <= MODE_OFF;
                    timer   <= 10'(OFF_CYCLES - 1);
                    preset  <= 1'b1;
                    pump_on <= 1'b1;
                end
            end else if (ref_lost && (state == SETTLE || state == RUN)) begin
                // Resume at the settle step after the reference returns, with the preset off
                state        <= SETTLE;
                release_step <= 2'd2;
                timer        <= 10'(SETTLE_CYCLES - 1);
                preset       <= 1'b0;
                preset_low   <= 1'b0;
                preset_high  <= 1'b0;
                lock_enable  <= 1'b0;
            end else if (research_now) begin
                // Hold the filter at the middle level and search from the middle code
                state         <= SEARCH;
                timer         <= 10'(LEVEL_GUARD_CYCLES - 1);
                measuring     <= 1'b0;
                bit_index     <= 2'd3;
                band          <= MIDDLE_CODE;
                preset        <= 1'b1;
                preset_low    <= 1'b0;
                preset_high   <= 1'b0;
                modulator_run <= 1'b0;
                lock_enable   <= 1'b0;
                cal_done      <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        state  <= BIAS;
                        timer  <= 10'(BIAS_CYCLES - 1);
                        en     <= 1'b1;
                        preset <= 1'b1;
                    end

                    BIAS: begin
                        if (timer_done) begin
                            state   <= MODE_OFF;
                            timer   <= 10'(OFF_CYCLES - 1);
                            pump_on <= 1'b1;
                            tries   <= '0;
                        end
                    end

                    // Hold zero tail with both pairs off, then steer and start
                    MODE_OFF: begin
                        if (timer_done) begin
                            state  <= MODE_START;
                            timer  <= 10'(START_CYCLES - 1);
                            mode_q <= mode;
                            mode_a <= !mode;
                            mode_b <= mode;
                            tail   <= mode ? TAIL_FULL : tail_start;
                        end
                    end

                    // Ramp the tail one code at a time to full current
                    MODE_START: begin
                        if (timer_done) begin
                            if (tail != TAIL_FULL) begin
                                tail  <= tail + 1'b1;
                                timer <= 10'(RAMP_CYCLES - 1);
                            end else begin
                                state <= MODE_CHECK;
                                timer <= 10'(RUN_IN_CYCLES - 1);
                            end
                        end
                    end

                    // Count at the middle code, where the two modes lie far apart
                    MODE_CHECK: begin
                        if (measure_now) begin
                            start_window(10'(SHORT_WINDOW));
                        end else if (measuring && count_done) begin
                            measuring <= 1'b0;
                            if (mode_counted) begin
                                state     <= SEARCH;
                                timer     <= 10'(GUARD_CYCLES - 1);
                                bit_index <= 2'd3;
                                band      <= MIDDLE_CODE;
                            end else if (tries == 2'd2) begin
                                fail_calibration();
                                tries     <= 2'd3;
                                mode_fail <= 1'b1;
                            end else begin
                                state  <= MODE_OFF;
                                timer  <= 10'(OFF_CYCLES - 1);
                                tries  <= tries + 1'b1;
                                mode_a <= 1'b0;
                                mode_b <= 1'b0;
                                tail   <= '0;
                            end
                        end
                    end

                    // Decide one bit a window at the middle level, keeping it while the code counts
                    // above the target
                    SEARCH: begin
                        if (measure_now && !math_busy) begin
                            start_window(10'(SHORT_WINDOW));
                            target_short <= target_product;
                        end else if (measuring && count_done) begin
                            measuring <= 1'b0;
                            if (bit_index == 2'd0) begin
                                state        <= COMPARE;
                                compare_step <= 2'd0;
                                timer        <= 10'(LEVEL_GUARD_CYCLES - 1);
                                preset_low   <= 1'b1;
                                band         <= (code_kept == 4'd15) ? 4'd14 : code_kept;
                            end else begin
                                timer     <= 10'(GUARD_CYCLES - 1);
                                bit_index <= bit_index - 1'b1;
                                band      <= code_kept | (4'd1 << (bit_index - 1'b1));
                            end
                        end
                    end

                    // Count both neighbours at the low and the high level, lower code low then high,
                    // upper code high then low, and keep the code whose range middle is nearer
                    COMPARE: begin
                        if (measure_now) begin
                            start_window(10'(LEVEL_WINDOW));
                        end else if (measuring && count_done) begin
                            measuring    <= 1'b0;
                            compare_step <= compare_step + 1'b1;
                            case (compare_step)
                                2'd0: begin
                                    count_first <= count;
                                    preset_low  <= 1'b0;
                                    preset_high <= 1'b1;
                                    timer       <= 10'(LEVEL_GUARD_CYCLES - 1);
                                end
                                2'd1: begin
                                    error_lower <= error_now;
                                    band        <= band + 1'b1;
                                    timer       <= 10'(GUARD_CYCLES - 1);
                                end
                                2'd2: begin
                                    count_first <= count;
                                    preset_low  <= 1'b1;
                                    preset_high <= 1'b0;
                                    timer       <= 10'(LEVEL_GUARD_CYCLES - 1);
                                end
                                default: begin
                                    if (lower_nearer) band <= band - 1'b1;
                                    if (nearer_magnitude > 26'(reach_limit)) begin
                                        fail_calibration();
                                        unreachable <= 1'b1;
                                        preset_low  <= 1'b0;
                                    end else begin
                                        state        <= SETTLE;
                                        release_step <= 2'd0;
                                        timer        <= 10'(LEVEL_GUARD_CYCLES - 1);
                                        preset_low   <= 1'b0;
                                        cal_done     <= 1'b1;
                                    end
                                end
                            endcase
                        end
                    end

                    // Back at the middle level, run the modulator before the preset lets go
                    SETTLE: begin
                        if (timer_done) begin
                            release_step <= release_step + 1'b1;
                            case (release_step)
                                2'd0: begin
                                    modulator_run <= 1'b1;
                                    timer         <= 10'(LEAD_CYCLES - 1);
                                end
                                2'd1: begin
                                    preset <= 1'b0;
                                    timer  <= 10'(SETTLE_CYCLES - 1);
                                end
                                default: begin
                                    state       <= RUN;
                                    lock_enable <= 1'b1;
                                end
                            endcase
                        end
                    end

                    RUN, FAIL: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
