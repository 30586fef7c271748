// Channel arithmetic testbench

`timescale 1ns / 1ps

module tb_thudra_channel_math;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'b0;
    logic [24:0] word = '0;
    logic        mode = 1'b0;
    logic        spread_on = 1'b1;
    logic [9:0]  depth = 10'd328;
    logic [15:0] half_period = 16'd2000;
    logic [4:0]  base_low = 5'd20;
    logic [4:0]  base_high = 5'd20;
    logic        busy;
    logic [24:0] target;
    logic [15:0] step;
    logic [4:0]  pump_code;

    int changes_while_busy = 0;

    always #4 clk_ref = ~clk_ref;

    thudra_channel_math dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .word(word), .mode(mode),
        .spread_on(spread_on), .depth(depth), .half_period(half_period),
        .base_low(base_low), .base_high(base_high), .busy(busy), .target(target), .step(step),
        .pump_code(pump_code)
    );

    // Results must not move until the last one is ready
    logic [45:0] results_last;
    always @(posedge clk_ref) begin
        if (busy && {target, step, pump_code} !== results_last) changes_while_busy++;
        results_last <= {target, step, pump_code};
    end

    `include "testbench.svh"

    // Run the arithmetic once and return the cycles it took
    task automatic run(output int cycles);
        @(negedge clk_ref) start = 1'b1;
        @(negedge clk_ref) start = 1'b0;
        cycles = 1;
        while (busy && cycles < 1000) begin
            @(negedge clk_ref);
            cycles++;
        end
    endtask

    // Check the trim against base (N0 / N)^2, allowing either code within 0.02 of a half
    task automatic check_trim(input real n, input bit high, input int base);
        int  cycles;
        real n0, exact;
        int  nearest, lower;
        bit  tie;
        word = channel(n);
        mode = high;
        base_low = 5'(base);
        base_high = 5'(base);
        run(cycles);
        n0 = high ? 27.2 : 20.0;
        exact = base * (n0 / n) * (n0 / n);
        nearest = $rtoi(exact + 0.5);
        lower = $rtoi(exact);
        tie = (exact - lower) > 0.48 && (exact - lower) < 0.52;
        if (nearest < 8) nearest = 8;
        if (nearest > 31) nearest = 31;
        check($sformatf("N %.2f, base %0d: code %0d, formula %.3f", n, base, pump_code, exact),
              pump_code == nearest || (tie && (pump_code == lower || pump_code == lower + 1)),
              $sformatf("code %0d", pump_code));
    endtask

    task automatic check_spread(input real n, input bit high, input int depth_code, input int half);
        int          cycles;
        longint      peak, expected_step;
        real         target_value, expected_target;
        word = channel(n);
        mode = high;
        depth = 10'(depth_code);
        half_period = 16'(half);
        run(cycles);
        peak = (longint'(word) * depth_code) >> 16;
        expected_step = (peak << 4) / half;
        target_value = real'(target) / 1048576.0;
        expected_target = real'(word) / 1048576.0 * (1.0 - depth_code / 65536.0 / 2.0);
        check($sformatf("N %.3f, depth %0d: target %.6f, N(1 - depth/2) %.6f", n, depth_code, target_value,
                        expected_target),
              target_value - expected_target < 2.0e-6 && expected_target - target_value < 2.0e-6,
              $sformatf("off by %.2e", target_value - expected_target));
        check($sformatf("N %.3f, depth %0d, half-period %0d: step %0d", n, depth_code, half, step),
              longint'(step) == expected_step, $sformatf("expected %0d", expected_step));
        check("done within 120 cycles", cycles <= 120, $sformatf("%0d cycles", cycles));
    endtask

    initial begin
        int cycles;

        $display("case reset");
        #1 rst_n = 1'b0;
        #1 check("idle with zero results", !busy && target == '0 && step == '0 && pump_code == '0, "not idle");
        #20 rst_n = 1'b1;

        $display("case pump trim, low mode (N0 = 20.0)");
        for (int base = 8; base <= 31; base += 1) begin
            if (base == 8 || base == 13 || base == 20 || base == 26 || base == 31) begin
                check_trim(19.52, 1'b0, base);
                check_trim(20.0, 1'b0, base);
                check_trim(20.48, 1'b0, base);
            end
        end

        $display("case pump trim, high mode (N0 = 27.2)");
        for (int base = 8; base <= 31; base += 1) begin
            if (base == 8 || base == 13 || base == 20 || base == 26 || base == 31) begin
                check_trim(26.56, 1'b1, base);
                check_trim(27.2, 1'b1, base);
                check_trim(27.84, 1'b1, base);
            end
        end

        $display("case spread target and profile step");
        spread_on = 1'b1;
        check_spread(20.0, 1'b0, 328, 2000);
        check_spread(19.52, 1'b0, 328, 250);
        check_spread(27.84, 1'b1, 655, 250);
        check_spread(26.56, 1'b1, 328, 65535);
        check_spread(27.05, 1'b1, 0, 2000);
        check("no result moved while busy", changes_while_busy == 0, $sformatf("%0d changes", changes_while_busy));

        $display("case spread off");
        spread_on = 1'b0;
        word = channel(20.05);
        depth = 10'd328;
        run(cycles);
        check("target is the channel itself", target == word, $sformatf("target %.6f", real'(target) / 1048576.0));

        finish_test();
    end

endmodule
