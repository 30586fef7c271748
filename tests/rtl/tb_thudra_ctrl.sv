// Control logic testbench on a behavioural loop

`timescale 1ns / 1ps

module tb_thudra_ctrl;

    localparam real STEP = 0.0115;
    localparam real SPAN = 0.9;
    localparam real REF_PERIOD = 8.0;
    localparam real UNIT_CHARGE = 43.1e-15;

    logic        rst_n = 1'bx;
    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic [4:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic [15:0] rdata;
    logic        lock, cal_done, cal_fail, ref_lost;
    logic [3:0]  p, band;
    logic        mode_a, mode_b, preset, preset_low, preset_high, en;
    logic [2:0]  tail;
    logic [4:0]  code;
    logic [11:0] res;
    logic        early = 1'b0;
    logic        charge_up = 1'b0;
    logic        phase_error = 1'b0;

    thudra_ctrl dut (
        .rst_n(rst_n), .clk_ref(clk_ref), .clk_div(clk_div),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail), .ref_lost(ref_lost),
        .p(p), .band(band), .mode_a(mode_a), .mode_b(mode_b), .tail(tail), .code(code), .res(res),
        .preset(preset), .preset_low(preset_low), .preset_high(preset_high), .en(en), .early(early), .charge_up(charge_up), .phase_error(phase_error)
    );

    `define REGISTER_PORT
    `include "testbench.svh"

    // Reference, which a case can stop
    bit  ref_running = 1'b1;
    real ref_last = -100.0;

    initial forever begin
        if (ref_running) begin
            clk_ref = 1'b1;
            ref_last = $realtime;
            #(REF_PERIOD / 2.0);
            clk_ref = 1'b0;
            #(REF_PERIOD / 2.0);
        end else begin
            #1;
        end
    end

    // Oscillator and divider
    // With the preset on, a code runs at its preset frequency. With the preset off, the loop
    // follows the modulator's word and pulls the divider edge onto the reference edge, within
    // the code's own range (SPAN steps each side). A dead pump leaves the frequency where it is.
    real corner = 1.0;
    bit  dead_pump = 1'b0;
    real dead_offset = 0.003;
    real frequency = 0.0;
    real phase_ns = 0.0;

    function automatic real preset_frequency(input bit high, input int code);
        return (high ? 3.40 : 2.50) * corner * (1.0 + STEP * (8 - code));
    endfunction

    function automatic bit oscillating();
        return en && tail != 3'd0 && (mode_a ^ mode_b);
    endfunction

    initial forever begin
        if (!oscillating()) begin
            clk_div = 1'b0;
            #1;
        end else begin
            int  modulus;
            real centre, wanted, period;
            modulus = int'(p) + 16;
            centre = preset_frequency(mode_b, band);
            clk_div = 1'b1;

            // Phase against the nearest reference edge, positive for a late divider
            phase_ns = $realtime - ref_last;
            if (phase_ns > REF_PERIOD / 2.0) phase_ns -= REF_PERIOD;

            if (preset) begin
                frequency = centre;
            end else if (dead_pump) begin
                frequency = real'(dut.profile_word) / 1048576.0 / REF_PERIOD * (1.0 + dead_offset);
            end else if (code != 5'd0 && ref_running) begin
                wanted = real'(dut.profile_word) / 1048576.0 / REF_PERIOD * (1.0 + 0.05 * phase_ns / REF_PERIOD);
                if (wanted > centre * (1.0 + SPAN * STEP)) wanted = centre * (1.0 + SPAN * STEP);
                if (wanted < centre * (1.0 - SPAN * STEP)) wanted = centre * (1.0 - SPAN * STEP);
                frequency = wanted;
            end
            period = 1.0 / frequency;
            #(8.0 * period);
            clk_div = 1'b0;
            #((modulus - 8) * period);
        end
    end

    // Detector outputs and the net-charge comparator after each window
    // They are decided 4.6 ns after the reference edge, when the divider edge paired with it has
    // come, and use the DAC code held in the window.
    real gain_model;
    always @(posedge clk_ref) begin
        int  dac;
        real units_per_period, net;
        dac = int'(res[11:6]) - int'(res[5:0]);
        #4.6;
        units_per_period = real'(code) * 100.0e-6 / (frequency * 1.0e9) / UNIT_CHARGE;
        gain_model = units_per_period;
        net = units_per_period * phase_ns * frequency - dac;
        charge_up = net > 0.0;
        phase_error = (phase_ns > 2.5 || phase_ns < -2.5) && !preset;
        early = phase_ns < 0.0;
    end

    // The divider must run at 16 through the search, and the modulator must run at the middle
    // preset level for at least 8 reference cycles before the preset falls
    int  modulus_errors = 0;
    int  lead_cycles = -1;
    int  middle_cycles = 0;
    int  lead_at_release = -1;
    int  middle_at_release = -1;
    bit  level_at_release = 1'b0;
    always @(posedge clk_div) if (preset && !dut.modulator_run && p !== 4'd0) modulus_errors++;

    // The lead counts from the first divider modulus other than 16
    always @(posedge clk_ref) begin
        middle_cycles = (preset_low || preset_high) ? 0 : middle_cycles + 1;
        if (!dut.mash_rst_n) lead_cycles = -1;
        else if (lead_cycles >= 0) lead_cycles++;
        else if (p != 4'd0) lead_cycles = 0;
    end

    always @(negedge preset) begin
        lead_at_release = lead_cycles;
        middle_at_release = middle_cycles;
        level_at_release = preset_low || preset_high;
    end

    task automatic read(input logic [4:0] address, output logic [15:0] value);
        @(negedge clk_ref);
        addr = address;
        @(negedge clk_ref);
        @(negedge clk_ref);
        value = rdata;
    endtask

    task automatic set_channel(input real n, input bit high);
        logic [24:0] value;
        value = channel(n);
        write(5'h01, value[15:0]);
        write(5'h02, {3'd0, high, 3'd0, value[24:20], value[19:16]});
    endtask

    // Wait for lock or failure and return the time from start in microseconds
    task automatic wait_lock(input real start, input real limit_us, output real took);
        repeat (4) @(negedge clk_ref);
        while (!lock && !cal_fail && ($realtime - start) < limit_us * 1000.0) @(negedge clk_ref);
        took = ($realtime - start) / 1000.0;
    endtask

    function automatic int nearest_code(input bit high, input real n);
        real goal, distance, best_distance;
        int  best;
        goal = n * 0.9975 / REF_PERIOD;
        best_distance = 99.0;
        for (int c = 0; c < 16; c++) begin
            distance = preset_frequency(high, c) - goal;
            if (distance < 0.0) distance = -distance;
            if (distance < best_distance) begin
                best_distance = distance;
                best = c;
            end
        end
        return best;
    endfunction

    initial begin
        real         start, took;
        logic [15:0] value;
        int          edges, ref_edges, modulus_low, modulus_high;

        // Cold start from reset with the default channel, 27.2 in the high mode
        $display("case cold start at 27.2, high mode, spread on");
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        start = $realtime;
        wait_lock(start, 40.0, took);
        $display("  lock at %.2f us, band %0d, pump code %0d", took, band, code);
        check("lock within the 30 us cold-start limit", lock && took < 30.0, $sformatf("%.2f us", took));
        check("calibration done, no failure", cal_done && !cal_fail && !ref_lost, "status");
        check("band is the nearest code", band == nearest_code(1'b1, 27.2), $sformatf("band %0d", band));
        check("pair B at full tail", mode_b && !mode_a && tail == 3'd7, "steering");
        check("pump code from the trim, 25 at 27.2", code == 5'd25, $sformatf("code %0d", code));
        check("divide by 16 throughout the search", modulus_errors == 0, $sformatf("%0d edges", modulus_errors));
        $display("  release order: divider at the channel %0d reference cycles, middle level %0d cycles before the preset fell",
                 lead_at_release, middle_at_release);
        check("divider at the channel at least 8 reference cycles before the preset falls", lead_at_release >= 8,
              $sformatf("%0d cycles", lead_at_release));
        check("preset at the middle level for the 1 us guard and the lead before it falls",
              !level_at_release && middle_at_release >= 125 + 8, $sformatf("%0d cycles", middle_at_release));
        read(5'h10, value);
        check("status reads lock and cal_done", value[0] && value[1] && !value[2], $sformatf("%h", value));

        // Look at the modulus and the DAC code in lock
        modulus_low = 99;
        modulus_high = 0;
        edges = 0;
        repeat (2000) begin
            @(posedge clk_div);
            #0.1;
            if (int'(p) + 16 < modulus_low) modulus_low = int'(p) + 16;
            if (int'(p) + 16 > modulus_high) modulus_high = int'(p) + 16;
            if (res[11:6] != res[5:0]) edges++;
        end
        $display("  modulus %0d..%0d, %0d of 2000 DAC codes nonzero", modulus_low, modulus_high, edges);
        check("modulator running around 27", modulus_low >= 23 && modulus_high <= 31 && modulus_low < 27,
              $sformatf("%0d..%0d", modulus_low, modulus_high));
        check("cancellation running", edges > 1000, $sformatf("%0d", edges));
        check("lock held over 2000 cycles with spread", lock, "lock lost");

        // Stop the reference for 5 us
        $display("case reference stopped for 5 us in lock");
        @(posedge clk_ref);
        ref_running = 1'b0;
        edges = 0;
        while (!ref_lost && edges < 100) begin
            @(posedge clk_div);
            edges++;
            #0.1;
        end
        $display("  ref_lost on divider edge %0d", edges);
        check("ref_lost within 32 divider cycles", ref_lost && edges <= 32, $sformatf("%0d edges", edges));
        check("lock cleared and pump held off at once", !lock && code == 5'd0, $sformatf("lock %b, code %0d", lock, code));
        #5000;
        check("still held after 5 us", ref_lost && !lock && code == 5'd0, "released");
        ref_running = 1'b1;
        start = $realtime;
        ref_edges = 0;
        while (ref_lost && ref_edges < 100) begin
            @(posedge clk_ref);
            ref_edges++;
        end
        check("ref_lost clears within 10 reference cycles", !ref_lost && ref_edges <= 10, $sformatf("%0d", ref_edges));
        check("pump back on", code == 5'd25, $sformatf("code %0d", code));
        wait_lock(start, 20.0, took);
        $display("  relock %.2f us after the reference returned", took);
        check("relock from the settle step within 10 us", lock && took < 10.0, $sformatf("%.2f us", took));
        check("calibration kept", cal_done && band == nearest_code(1'b1, 27.2), "calibration lost");

        // Move to the low mode by the register port
        $display("case channel 20.0 in the low mode, adaptation off");
        write(5'h00, 16'h0007);
        start = $realtime;
        set_channel(20.0, 1'b0);
        wait_lock(start, 40.0, took);
        $display("  lock at %.2f us, band %0d, pump code %0d", took, band, code);
        check("lock in the low mode", lock && mode_a && !mode_b, "no lock");
        check("band is the nearest code", band == nearest_code(1'b0, 20.0), $sformatf("band %0d", band));
        check("pump code 25 at 20.0", code == 5'd25, $sformatf("code %0d", code));
        read(5'h12, value);
        $display("  gain %.3f at lock, from 950 x 25 / 1024 = 23.193", real'(value[12:0]) / 256.0);
        check("gain starts from the low mode's register and the pump code", value[12:0] == 13'd5937,
              $sformatf("%0d", value[12:0]));
        write(5'h00, 16'h000F);

        // Adapt the gain from a low start
        $display("case gain adaptation in lock");
        write(5'h0A, 16'd154);
        start = $realtime;
        set_channel(27.2, 1'b1);
        wait_lock(start, 40.0, took);
        read(5'h12, value);
        $display("  gain read back %.3f at lock, model %.3f units per period", real'(value[12:0]) / 256.0, gain_model);
        #40000;
        read(5'h12, value);
        $display("  gain read back %.3f 40 us later", real'(value[12:0]) / 256.0);
        check("gain read-back valid", value[15], "not valid");
        check("gain moves from 3.0 (154 x 20 / 1024) to within 1.0 of the model", real'(value[12:0]) / 256.0 > gain_model - 1.0
              && real'(value[12:0]) / 256.0 < gain_model + 1.0, $sformatf("%.3f", real'(value[12:0]) / 256.0));
        write(5'h0A, 16'd699);

        // A loop whose pump does nothing, 0.3% from its target, passes the count but not the flag
        $display("case dead pump 0.3%% from the target");
        dead_pump = 1'b1;
        start = $realtime;
        write(5'h00, 16'h0011);
        wait_lock(start, 60.0, took);
        check("no lock with a dead pump", !lock && cal_done, $sformatf("lock %b after %.2f us", lock, took));
        read(5'h13, value);
        $display("  last count %0d", value);
        check("counts still within one of 256", value >= 255 && value <= 257, $sformatf("%0d", value));
        dead_pump = 1'b0;

        // A target no code reaches
        $display("case unreachable channel");
        corner = 0.90;
        write(5'h00, 16'h0013);
        start = $realtime;
        wait_lock(start, 40.0, took);
        read(5'h10, value);
        check("cal_fail and unreachable", cal_fail && !lock && value[4] && value[2], $sformatf("status %h", value));
        check("oscillator and pump off", tail == 3'd0 && code == 5'd0, $sformatf("tail %0d, code %0d", tail, code));
        corner = 1.0;

        // A clamped write
        $display("case out-of-range channel");
        write(5'h10, 16'h0040);
        set_channel(30.0, 1'b1);
        read(5'h10, value);
        check("clamped flag set", value[6], $sformatf("status %h", value));
        read(5'h02, value);
        check("channel held at 27.84", value == {3'd0, 1'b1, 3'd0, 5'd27, 4'hD}, $sformatf("%h", value));
        start = $realtime;
        wait_lock(start, 40.0, took);
        check("lock at the clamped channel", lock, $sformatf("after %.2f us", took));

        finish_test();
    end

endmodule
