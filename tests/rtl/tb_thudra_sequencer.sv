// Sequencer testbench on a behavioural oscillator

`timescale 1ns / 1ps

module tb_thudra_sequencer;

    localparam real STEP = 0.0115;
    localparam real LOW_MIDDLE = 2.50;
    localparam real HIGH_MIDDLE = 3.40;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n = 1'bx;
    logic        enable = 1'b0;
    logic        restart = 1'b0;
    logic        mode = 1'b0;
    logic [2:0]  tail_start = 3'd3;
    logic        math_busy = 1'b0;
    logic [24:0] target = '0;
    logic        ref_lost = 1'b0;
    logic        research = 1'b0;

    logic        count_start, count_busy, count_done, count_stalled;
    logic [9:0]  count_window;
    logic [11:0] count;
    logic        en, preset, preset_low, preset_high, mode_a, mode_b, pump_on, modulator_run, lock_enable;
    logic        cal_done, cal_fail, unreachable, mode_fail;
    logic [3:0]  band, state;
    logic [2:0]  tail;
    logic [1:0]  tries;

    always #4 clk_ref = ~clk_ref;

    thudra_cycle_counter counter (
        .clk_ref(clk_ref), .rst_ref_n(rst_n), .clk_div(clk_div), .rst_div_n(rst_n),
        .start(count_start), .abort(1'b0), .window(count_window), .busy(count_busy), .done(count_done),
        .count(count), .stalled(count_stalled)
    );

    thudra_sequencer dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .enable(enable), .restart(restart), .mode(mode),
        .tail_start(tail_start), .math_busy(math_busy), .target(target), .ref_lost(ref_lost), .research(research),
        .count_start(count_start), .count_window(count_window), .count_busy(count_busy),
        .count_done(count_done), .count(count),
        .en(en), .preset(preset), .preset_low(preset_low), .preset_high(preset_high), .band(band), .mode_a(mode_a), .mode_b(mode_b), .tail(tail),
        .pump_on(pump_on), .modulator_run(modulator_run), .lock_enable(lock_enable),
        .cal_done(cal_done), .cal_fail(cal_fail), .unreachable(unreachable), .mode_fail(mode_fail),
        .state(state), .tries(tries)
    );

    // Oscillator model
    // A code adds capacitance and lowers the frequency by STEP of the middle frequency. The mode
    // is fixed when the tail first turns on. Pair A takes the low mode from a start code of 2 to 5
    // and the high mode from 6 or 7, and a model knob makes the first starts come up wrong.
    real corner = 1.0;
    bit  dead = 1'b0;
    int  wrong_starts = 0;
    bit  oscillating = 1'b0;
    bit  in_high_mode = 1'b0;
    int  starts = 0;

    // The preset's low and high levels move a code by rise and fall of a step
    real rise = 0.5;
    real fall = 0.5;

    function automatic real frequency(input bit high, input int code);
        return (high ? HIGH_MIDDLE : LOW_MIDDLE) * corner * (1.0 + STEP * (8 - code));
    endfunction

    function automatic real level_frequency(input bit high, input int code);
        real level;
        level = preset_high ? rise : preset_low ? -fall : 0.0;
        return frequency(high, code) * (1.0 + STEP * level);
    endfunction

    always @(tail or mode_a or mode_b or en) begin
        if (!en || tail == 3'd0 || !(mode_a ^ mode_b) || dead) begin
            oscillating = 1'b0;
        end else if (!oscillating) begin
            oscillating = 1'b1;
            starts++;
            in_high_mode = mode_b || tail >= 3'd6 || starts <= wrong_starts;
        end
    end

    // Divide by 16, as the sequencer holds the modulator off
    always begin
        if (oscillating) begin
            clk_div = 1'b1;
            #(8.0 / level_frequency(in_high_mode, band));
            clk_div = 1'b0;
            #(8.0 / level_frequency(in_high_mode, band));
        end else begin
            clk_div = 1'b0;
            #1;
        end
    end

    // Watch the steering and tail sequence
    int  both_steered = 0;
    int  steered_without_zero = 0;
    int  tail_jumps = 0;
    int  tail_starts [$];
    bit  zero_seen = 1'b1;
    logic [2:0] tail_last = '0;
    logic       steered_last = 1'b0;

    always @(posedge clk_ref) begin
        if (mode_a && mode_b) both_steered++;
        if ((mode_a || mode_b) && !steered_last) begin
            if (!zero_seen) steered_without_zero++;
            tail_starts.push_back(tail);
        end
        if ((mode_a || mode_b) && steered_last && tail != tail_last && tail != tail_last + 1) tail_jumps++;
        zero_seen = !(mode_a || mode_b) && tail == 3'd0;
        tail_last = tail;
        steered_last = mode_a || mode_b;
    end

    // Log the counting windows, each with its preset level and the cycles since the level or the
    // code last changed
    int windows [$];
    int window_levels [$];
    int window_guards [$];
    int level_age = 0;
    int code_age = 0;
    logic [1:0] level_last = '0;
    logic [3:0] band_last = '0;
    always @(posedge clk_ref) begin
        level_age = ({preset_high, preset_low} != level_last) ? 0 : level_age + 1;
        code_age = (band != band_last) ? 0 : code_age + 1;
        level_last = {preset_high, preset_low};
        band_last = band;
        if (count_start) begin
            windows.push_back(count_window);
            window_levels.push_back(int'({preset_high, preset_low}));
            window_guards.push_back(level_age < code_age ? level_age : code_age);
        end
    end

    // Release order: cycles the modulator ran, and the level, when the preset fell
    int  lead_cycles = 0;
    int  lead_at_release = -1;
    int  level_guard_at_release = -1;
    always @(posedge clk_ref) lead_cycles = modulator_run ? lead_cycles + 1 : 0;
    always @(negedge preset) begin
        lead_at_release = lead_cycles;
        level_guard_at_release = (preset_low || preset_high) ? -1 : level_age;
    end

    `include "testbench.svh"

    // Run from disabled until the sequencer settles or fails, and return the time taken
    task automatic calibrate(input bit high, input real n, output real took);
        real start_time;
        int  cycles;
        @(negedge clk_ref) enable = 1'b0;
        repeat (10) @(negedge clk_ref);
        mode = high;
        target = channel(n * (1.0 - 0.0025));
        starts = 0;
        both_steered = 0;
        steered_without_zero = 0;
        tail_jumps = 0;
        tail_starts.delete();
        windows.delete();
        window_levels.delete();
        window_guards.delete();
        lead_at_release = -1;
        start_time = $realtime;
        enable = 1'b1;
        cycles = 0;
        while (!cal_done && !cal_fail && cycles < 10000) begin
            @(negedge clk_ref);
            cycles++;
        end
        took = ($realtime - start_time) / 1000.0;
    endtask

    // The code whose range middle is nearest the target, and whether the runner-up is too close to call
    task automatic nearest_code(input bit high, input real n, output int best, output bit close_call,
                                output int second);
        real goal, distance, best_distance, second_distance;
        goal = n * (1.0 - 0.0025) * 0.125;
        best_distance = 99.0;
        second_distance = 99.0;
        best = 0;
        second = 0;
        for (int code = 0; code < 16; code++) begin
            distance = frequency(high, code) * (1.0 + STEP * (rise - fall) / 2.0) - goal;
            if (distance < 0.0) distance = -distance;
            if (distance < best_distance) begin
                second_distance = best_distance;
                second = best;
                best_distance = distance;
                best = code;
            end else if (distance < second_distance) begin
                second_distance = distance;
                second = code;
            end
        end
        close_call = (second_distance - best_distance) / goal < 0.002;
    endtask

    task automatic search_case(input string name, input bit high, input real n, input real corner_factor);
        real took;
        int  best, second;
        bit  close_call;
        $display("case %s", name);
        corner = corner_factor;
        calibrate(high, n, took);
        nearest_code(high, n, best, close_call, second);
        $display("  band %0d, nearest %0d, frequency %.4f GHz for %.4f GHz, %.2f us", band, best,
                 frequency(high, band), n * 0.9975 * 0.125, took);
        check("calibration done", cal_done && !cal_fail, $sformatf("done %b, fail %b", cal_done, cal_fail));
        check("nearest code to N(1 - depth/2)", band == best || (close_call && band == second),
              $sformatf("band %0d", band));
        check("steered in the requested mode", high ? (mode_b && !mode_a) : (mode_a && !mode_b), "steering differs");
        check("tail at full current", tail == 3'd7, $sformatf("tail %0d", tail));
        check("four 1 us windows at the middle level after the mode check, then four 2 us at low, high, high, low",
              windows.size() == 9 && windows[1] == 125 && windows[4] == 125 && window_levels[4] == 0
              && windows[5] == 250 && windows[8] == 250 && window_levels[5] == 1 && window_levels[6] == 2
              && window_levels[7] == 2 && window_levels[8] == 1, $sformatf("%0d windows", windows.size()));
        check("1 us guard after each level change, 4 cycles after a code change",
              windows.size() == 9 && window_guards[5] >= 124 && window_guards[6] >= 124 && window_guards[7] >= 3
              && window_guards[8] >= 124, "guard short");
        repeat (200) if (preset) @(negedge clk_ref);
        $display("  preset fell after the modulator ran %0d cycles, %0d cycles at the middle level",
                 lead_at_release, level_guard_at_release);
        check("preset released after the modulator ran 20 cycles at the middle level, itself held 1 us",
              !preset && modulator_run && lead_at_release == 20 && level_guard_at_release >= 124 + 20,
              $sformatf("preset %b, lead %0d, middle %0d", preset, lead_at_release, level_guard_at_release));
        check("first try", tries == 2'd0, $sformatf("%0d tries", tries));
        check("mode start order", both_steered == 0 && steered_without_zero == 0 && tail_jumps == 0,
              $sformatf("both %0d, no zero %0d, jumps %0d", both_steered, steered_without_zero, tail_jumps));
        check("start code", tail_starts.size() == 1 && tail_starts[0] == (high ? 7 : int'(tail_start)),
              $sformatf("%0d starts", tail_starts.size()));
        check("mode start and search within 19.5 us", took < 19.5, $sformatf("%.2f us", took));
    endtask

    task automatic failing_case(input string name, input bit high, input real n, input real corner_factor,
                                input bit expect_unreachable);
        real took;
        $display("case %s", name);
        corner = corner_factor;
        calibrate(high, n, took);
        $display("  band %0d, tries %0d, %.2f us", band, tries, took);
        check("cal_fail", cal_fail && !cal_done, $sformatf("done %b, fail %b", cal_done, cal_fail));
        check(expect_unreachable ? "unreachable flag" : "mode flag after three tries",
              expect_unreachable ? (unreachable && !mode_fail) : (mode_fail && !unreachable && tries == 2'd3),
              $sformatf("unreachable %b, mode %b, tries %0d", unreachable, mode_fail, tries));
        repeat (5) @(negedge clk_ref);
        check("oscillator off and pump off", tail == 3'd0 && !mode_a && !mode_b && !pump_on && preset,
              $sformatf("tail %0d, steering %b%b, pump %b", tail, mode_a, mode_b, pump_on));
        check("stays failed", state == 4'd9 && cal_fail, $sformatf("state %0d", state));
    endtask

    initial begin
        real took;
        int  cycles;

        $display("case reset");
        #1 rst_n = 1'b0;
        #1 check("everything off after reset", !en && !preset && tail == 0 && !mode_a && !mode_b && !pump_on
                 && !cal_done && !cal_fail, "outputs not off");
        #20 rst_n = 1'b1;

        search_case("low mode, N = 20.0, typical", 1'b0, 20.0, 1.0);
        search_case("low mode, N = 19.52, slow oscillator", 1'b0, 19.52, 0.95);
        search_case("low mode, N = 20.48, fast oscillator", 1'b0, 20.48, 1.05);
        search_case("high mode, N = 27.2, typical", 1'b1, 27.2, 1.0);
        search_case("high mode, N = 26.56, slow oscillator", 1'b1, 26.56, 0.955);
        search_case("high mode, N = 27.84, fast oscillator", 1'b1, 27.84, 1.045);
        search_case("high mode, N = 27.05, target 0.4% above code 0", 1'b1, 27.05, 0.9048);

        $display("case low mode comes up high on the first start");
        corner = 1.0;
        wrong_starts = 1;
        calibrate(1'b0, 20.0, took);
        wrong_starts = 0;
        $display("  band %0d, tries %0d, starts %0d, %.2f us", band, tries, starts, took);
        check("calibration done on the second try", cal_done && tries == 2'd1 && starts == 2,
              $sformatf("done %b, tries %0d", cal_done, tries));
        check("each try from zero tail with both pairs off", steered_without_zero == 0 && both_steered == 0,
              "steered without zero");
        check("each try at the start code", tail_starts.size() == 2 && tail_starts[0] == 3 && tail_starts[1] == 3,
              $sformatf("%0d starts", tail_starts.size()));
        check("one mode retry within 21 us", took < 21.0, $sformatf("%.2f us", took));

        failing_case("oscillator below the low-mode range", 1'b0, 20.0, 0.75, 1'b0);
        dead = 1'b1;
        failing_case("dead oscillator", 1'b1, 27.2, 1.0, 1'b0);
        dead = 1'b0;
        wrong_starts = 3;
        failing_case("low mode comes up high three times", 1'b0, 20.0, 1.0, 1'b0);
        wrong_starts = 0;
        tail_start = 3'd7;
        failing_case("low mode started at full tail", 1'b0, 20.0, 1.0, 1'b0);
        tail_start = 3'd3;
        failing_case("target above every code", 1'b0, 20.0, 0.90, 1'b1);
        failing_case("target below every code", 1'b1, 27.2, 1.12, 1'b1);
        failing_case("high mode, target 1% above code 0", 1'b1, 27.05, 0.8995, 1'b1);

        $display("case the search waits for the channel arithmetic");
        corner = 1.0;
        math_busy = 1'b1;
        calibrate(1'b0, 20.0, took);
        check("no search while busy", !cal_done && state == 4'd5 && windows.size() == 1,
              $sformatf("state %0d, %0d windows", state, windows.size()));
        math_busy = 1'b0;
        cycles = 0;
        while (!cal_done && cycles < 3000) begin
            @(negedge clk_ref);
            cycles++;
        end
        check("search once free", cal_done, "not done");

        $display("case settle, then run");
        cycles = 0;
        while (!lock_enable && cycles < 1000) begin
            @(negedge clk_ref);
            cycles++;
        end
        check("lock detection 645 cycles after cal_done (1 us guard, 20 lead, 500 settle)",
              lock_enable && cycles >= 643 && cycles <= 647,
              $sformatf("%0d cycles", cycles));

        $display("case reference lost in lock");
        @(negedge clk_ref) ref_lost = 1'b1;
        repeat (4) @(negedge clk_ref);
        ref_lost = 1'b0;
        check("back to the settle step", state == 4'd7 && !lock_enable && cal_done && modulator_run && !preset,
              $sformatf("state %0d", state));
        cycles = 0;
        while (!lock_enable && cycles < 1000) begin
            @(negedge clk_ref);
            cycles++;
        end
        check("lock detection again after the settle time", lock_enable && cycles >= 494 && cycles <= 502,
              $sformatf("%0d cycles", cycles));

        $display("case restart from lock");
        starts = 0;
        tail_starts.delete();
        @(negedge clk_ref) restart = 1'b1;
        @(negedge clk_ref) restart = 1'b0;
        check("tail off, pairs off, preset on, modulator held", tail == 0 && !mode_a && !mode_b && preset
              && !modulator_run && !cal_done && !lock_enable, $sformatf("tail %0d", tail));
        cycles = 0;
        while (!cal_done && cycles < 3000) begin
            @(negedge clk_ref);
            cycles++;
        end
        check("calibrated again without the bias wait", cal_done && cycles < 2200, $sformatf("%0d cycles", cycles));

        $display("case mode change by restart");
        mode = 1'b1;
        target = channel(27.2 * 0.9975);
        steered_without_zero = 0;
        @(negedge clk_ref) restart = 1'b1;
        @(negedge clk_ref) restart = 1'b0;
        cycles = 0;
        while (!cal_done && cycles < 3000) begin
            @(negedge clk_ref);
            cycles++;
        end
        check("high mode reached through zero tail", cal_done && mode_b && !mode_a && steered_without_zero == 0,
              $sformatf("done %b", cal_done));

        $display("case range middle above the middle level");
        rise = 0.9;
        fall = 0.1;
        search_case("low mode, N = 20.0, level rises 0.9 step and falls 0.1", 1'b0, 20.0, 1.0);
        check("code 9 kept, whose range middle is nearer than code 8's middle-level count", band == 4'd9,
              $sformatf("band %0d", band));
        rise = 0.5;
        fall = 0.5;

        $display("case new search on a spread change");
        cycles = 0;
        while (!lock_enable && cycles < 1000) begin
            @(negedge clk_ref);
            cycles++;
        end
        starts = 0;
        windows.delete();
        window_levels.delete();
        window_guards.delete();
        @(negedge clk_ref) research = 1'b1;
        @(negedge clk_ref) research = 1'b0;
        check("back to the search at the middle level with the preset on and the modulator held",
              state == 4'd5 && preset && !preset_low && !preset_high && !modulator_run && !lock_enable && !cal_done
              && band == 4'd8 && tail == 3'd7, $sformatf("state %0d", state));
        cycles = 0;
        while (!cal_done && cycles < 3000) begin
            @(negedge clk_ref);
            cycles++;
        end
        check("searched again without a mode start", cal_done && starts == 0 && windows.size() == 8
              && window_guards[0] >= 124, $sformatf("%0d windows, %0d starts", windows.size(), starts));

        $display("case disable");
        @(negedge clk_ref) enable = 1'b0;
        @(negedge clk_ref);
        check("everything off", !en && !preset && tail == 0 && !mode_a && !mode_b && !pump_on && !modulator_run
              && !cal_done && state == 4'd0, $sformatf("state %0d", state));

        finish_test();
    end

endmodule
