// Spread register writes into a running triangle

`timescale 1ns / 1ps

module tb_thudra_spread_writes;

    localparam real ONE = 1048576.0;
    localparam int  SPREAD_ON = 16'h000F;
    localparam int  SPREAD_OFF = 16'h000D;

    logic        rst_n = 1'bx;
    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic [4:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic [15:0] rdata;
    logic        lock, cal_done, cal_fail, ref_lost;
    logic [3:0]  p, band;
    logic        mode_a, mode_b, preset, en;
    logic [2:0]  tail;
    logic [4:0]  code;
    logic [11:0] res;

    thudra_ctrl dut (
        .rst_n(rst_n), .clk_ref(clk_ref), .clk_div(clk_div),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail), .ref_lost(ref_lost),
        .p(p), .band(band), .mode_a(mode_a), .mode_b(mode_b), .tail(tail), .code(code), .res(res),
        .preset(preset), .en(en), .early(1'b0), .charge_up(1'b0), .phase_error(1'b0)
    );

    `define REGISTER_PORT
    `include "testbench.svh"

    // Reference at 125 MHz and a divider just off it, so that the two clocks slide
    always #4 clk_ref = ~clk_ref;
    always #3.977 clk_div = ~clk_div;

    // Register states the profile may take: depth, half-period and spread_on after every write
    int  state_depth [$];
    int  state_half [$];
    bit  state_on [$];
    int  depth_now = 328;
    int  half_now = 2000;
    bit  on_now = 1'b1;
    real n_now = 27.2;

    task automatic note_state();
        state_depth.push_back(depth_now);
        state_half.push_back(half_now);
        state_on.push_back(on_now);
    endtask

    task automatic set_depth(input int value);
        write(5'h03, 16'(value));
        depth_now = value;
        note_state();
    endtask

    task automatic set_half(input int value);
        write(5'h04, 16'(value));
        half_now = value;
        note_state();
    endtask

    task automatic set_spread(input bit on);
        write(5'h00, on ? 16'(SPREAD_ON) : 16'(SPREAD_OFF));
        on_now = on;
        note_state();
    endtask

    // Watch the profile on clk_div
    // Each bottom must be N (1 - depth) for a register state whose half-period is the number of
    // falling steps, within the step's rounding, and each top must be N itself.
    int  bottoms = 0;
    int  bottom_errors = 0;
    int  top_errors = 0;
    int  range_errors = 0;
    int  modulus_low = 99;
    int  modulus_high = 0;
    real worst_bottom = 0.0;
    bit  watching = 1'b0;
    logic [24:0] last_word;
    int  falling_steps = 0;
    int  direction = 0;
    bit  top_seen = 1'b0;

    always @(posedge clk_div) begin
        if (watching && dut.mash_rst_n && dut.modulator.rst_sync_n) begin
            int modulus;
            modulus = int'(dut.modulator.modulus);
            if (modulus < modulus_low) modulus_low = modulus;
            if (modulus > modulus_high) modulus_high = modulus;
            if (modulus < 16 || modulus > 31) range_errors++;
        end
        if (watching) begin
            logic [24:0] word;
            word = dut.profile_word;
            if (word < last_word) begin
                if (direction > 0 || (direction == 0 && top_seen)) begin
                    top_seen = 1'b1;
                    if (real'(last_word) / ONE != n_now) begin
                        top_errors++;
                        $display("  top at %.6f, not N = %.6f", real'(last_word) / ONE, n_now);
                    end
                    falling_steps = 0;
                end
                falling_steps++;
                direction = -1;
            end else if (word > last_word) begin
                if (direction < 0 && top_seen) judge_bottom(real'(last_word) / ONE, falling_steps);
                direction = 1;
            end
            last_word = word;
        end
    end

    task automatic judge_bottom(input real bottom, input int steps);
        bit  matched;
        real error, least;
        matched = 1'b0;
        least = 99.0;
        for (int k = 0; k < state_depth.size(); k++) begin
            if (state_on[k] && state_half[k] == steps) begin
                error = bottom - n_now * (1.0 - real'(state_depth[k]) / 65536.0);
                if (error < 0.0) error = -error;
                if (error < least) least = error;
                if (error <= (real'(steps) / 16.0 + 2.0) / ONE) matched = 1'b1;
            end
        end
        bottoms++;
        if (least < 99.0 && least > worst_bottom) worst_bottom = least;
        if (!matched) begin
            bottom_errors++;
            $display("  bottom %.6f (%.3f%% down) after %0d steps matches no register state", bottom,
                     100.0 * (1.0 - bottom / n_now), steps);
        end
    endtask

    // Wait until the running triangle is a given number of clk_div cycles before its top, or
    // after it when negative, taking the triangle's own half-period as the furthest; a stopped
    // profile waits a while instead
    task automatic wait_for_top(input int offset);
        int guard, half;
        guard = 0;
        while (guard < 200000) begin
            half = int'(dut.spread_profile.half_last);
            if (!dut.spread_profile.running) begin
                repeat (500) @(posedge clk_div);
                return;
            end
            if (offset >= 0 && dut.spread_profile.rising
                && half - int'(dut.spread_profile.count) == (offset < half ? offset : half))
                return;
            if (offset < 0 && !dut.spread_profile.rising
                && int'(dut.spread_profile.count) == (-offset < half ? -offset : half))
                return;
            @(posedge clk_div);
            guard++;
        end
        $display("  no triangle to time the write against");
    endtask

    task automatic start_case(input string name, input real n, input bit high);
        logic [24:0] value;
        $display("case %s", name);
        watching = 1'b0;
        state_depth.delete();
        state_half.delete();
        state_on.delete();
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        release dut.sequencer.modulator_run;
        depth_now = 328;
        half_now = 2000;
        on_now = 1'b1;
        n_now = real'(channel(n)) / ONE;
        note_state();
        repeat (4) @(negedge clk_ref);
        value = channel(n);
        write(5'h01, value[15:0]);
        write(5'h02, {3'd0, high, 3'd0, value[24:20], value[19:16]});

        // Run the modulator once the arithmetic has published, whatever the sequencer does
        repeat (300) @(negedge clk_ref);
        force dut.sequencer.modulator_run = 1'b1;
        repeat (20) @(posedge clk_div);
        last_word = dut.profile_word;
        direction = 0;
        top_seen = 1'b0;
        bottoms = 0;
        bottom_errors = 0;
        top_errors = 0;
        range_errors = 0;
        modulus_low = 99;
        modulus_high = 0;
        worst_bottom = 0.0;
        watching = 1'b1;
    endtask

    task automatic end_case(input int least_bottoms);
        watching = 1'b0;
        $display("  %0d bottoms, worst %.2e from N (1 - depth), modulus %0d..%0d", bottoms, worst_bottom,
                 modulus_low, modulus_high);
        check("every bottom at N (1 - depth) of a register state with its own half-period", bottom_errors == 0,
              $sformatf("%0d of %0d bottoms", bottom_errors, bottoms));
        check("every top at N", top_errors == 0, $sformatf("%0d tops", top_errors));
        check("modulus inside 16..31", range_errors == 0 && modulus_low >= 16 && modulus_high <= 31,
              $sformatf("%0d cycles outside, %0d..%0d", range_errors, modulus_low, modulus_high));
        check("enough triangles seen", bottoms >= least_bottoms, $sformatf("%0d bottoms", bottoms));
    endtask

    int random_state = 7;

    function automatic int pick(input int low, input int high);
        return low + int'({$random(random_state)} % (high - low + 1));
    endfunction

    // Write a register at points spread over the triangle, near the top most of all
    task automatic write_around(input int writes, input int depth_low, input int depth_high, input int half_low,
                                input int half_high);
        int offsets [] = '{1, 2, 5, 10, 30, 60, 90, 95, 100, 105, 110, 120, 150, 200, 400, -1, -5, -50, -100, -300};
        for (int k = 0; k < writes; k++) begin
            int which;
            wait_for_top(offsets[k % offsets.size()]);
            which = k % 5;
            if (which == 0 || which == 3) set_half(pick(half_low, half_high));
            else if (which == 1 || which == 4) set_depth(pick(depth_low, depth_high));
            else if (!on_now) set_spread(1'b1);
            else if (pick(0, 3) == 0) set_spread(1'b0);
            else set_half(pick(half_low, half_high));
            if (!on_now && pick(0, 1) == 0) begin
                repeat (pick(50, 3000)) @(negedge clk_ref);
                set_spread(1'b1);
            end
        end
        repeat (2 * half_now + 400) @(posedge clk_div);
    endtask

    initial begin
        start_case("reset defaults at 27.2, half-period rewritten between 250 and 2000 near every point",
                   27.2, 1'b1);
        for (int k = 0; k < 20; k++) begin
            wait_for_top(k < 14 ? k * 9 + 1 : -(k * 40));
            set_half(k % 2 == 0 ? 250 : 2000);
        end
        repeat (4400) @(posedge clk_div);
        end_case(12);

        start_case("27.84, depth up to 1.0% and half-period 250 to 3000", 27.84, 1'b1);
        write_around(40, 200, 655, 250, 3000);
        end_case(25);

        start_case("19.52, depth up to 1.0% and half-period 250 to 3000", 19.52, 1'b0);
        write_around(40, 200, 655, 250, 3000);
        end_case(25);

        finish_test();
    end

endmodule
