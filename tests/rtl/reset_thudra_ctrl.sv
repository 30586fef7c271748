// Control logic reset test

`timescale 1ns / 1ps

module reset_thudra_ctrl;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        ref_on = 1'b0;
    logic        div_on = 1'b0;
    logic        rst_n = 1'bx;
    logic [4:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic        early = 1'b0;
    logic        charge_up = 1'b0;
    logic        phase_error = 1'b0;

    logic [15:0] rdata;
    logic        lock, cal_done, cal_fail, ref_lost;
    logic [3:0]  p, band;
    logic        mode_a, mode_b, preset, preset_low, preset_high, en;
    logic [2:0]  tail;
    logic [4:0]  code;
    logic [11:0] res;

    int random_state = 23;

    always #4 if (ref_on) clk_ref = ~clk_ref;
    always #3.05 if (div_on) clk_div = ~clk_div;

    thudra_ctrl dut (
        .rst_n(rst_n), .clk_ref(clk_ref), .clk_div(clk_div),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .lock(lock), .cal_done(cal_done), .cal_fail(cal_fail), .ref_lost(ref_lost),
        .p(p), .band(band), .mode_a(mode_a), .mode_b(mode_b), .tail(tail), .code(code), .res(res),
        .preset(preset), .preset_low(preset_low), .preset_high(preset_high), .en(en), .early(early), .charge_up(charge_up), .phase_error(phase_error)
    );

    logic [49:0] outputs;
    assign outputs = {rdata, lock, cal_done, cal_fail, ref_lost, p, band, mode_a, mode_b, tail, code, res,
                      preset, preset_low, preset_high, en};

    // Count every unknown output while watching, on any change and on both edges of both clocks
    always @(outputs or clk_ref or clk_div) count_unknown($isunknown(outputs));

    `define UNKNOWN_WATCH
    `include "testbench.svh"

    task automatic check_reset_values(input string name);
        check(name, rdata === '0 && !lock && !cal_done && !cal_fail && !ref_lost && p === '0 && band === 4'd8
              && !mode_a && !mode_b && tail === '0 && code === '0 && res === '0 && !preset && !preset_low
              && !preset_high && !en,
              $sformatf("outputs %b", outputs));
    endtask

    // Drive register traffic and analog inputs for a number of reference cycles
    task automatic run_traffic(input int cycles);
        repeat (cycles) begin
            #8;
            addr = 5'($random(random_state));
            wdata = 16'($random(random_state));
            we = ($random(random_state) % 16) == 0 && addr != 5'h00;
            early = $random(random_state);
            charge_up = $random(random_state);
            phase_error = ($random(random_state) % 64) == 0;
        end
        we = 1'b0;
    endtask

    initial begin
        // Assert reset at power-up with both clocks stopped
        $display("phase power-up");
        #1 rst_n = 1'b0;
        #1 watching = 1'b1;
        check_reset_values("outputs reset without a clock edge");
        ref_on = 1'b1;
        div_on = 1'b1;
        #100 check_reset_values("outputs stay reset while the clocks run");
        check_watch("no unknown output during reset");

        // Release between edges and run for 25 us
        $display("phase release between edges");
        @(negedge clk_ref);
        #1.3 rst_n = 1'b1;
        run_traffic(3000);
        check_watch("no unknown output for 3000 reference cycles");

        // Assert reset in mid-cycle
        $display("phase reset in mid-cycle");
        @(posedge clk_ref);
        #2.7 rst_n = 1'b0;
        #0.1 check_reset_values("outputs reset at once");
        #50 check_reset_values("outputs stay reset");

        // Release on a reference edge
        $display("phase release on a reference edge");
        @(posedge clk_ref);
        rst_n = 1'b1;
        run_traffic(3000);
        check_watch("no unknown output for 3000 reference cycles");

        // Release with the divider stopped, as when the oscillator is off
        $display("phase release with the divider stopped");
        @(negedge clk_ref);
        rst_n = 1'b0;
        div_on = 1'b0;
        #20 rst_n = 1'b1;
        run_traffic(1000);
        check("divider side still reset", p === '0 && res === '0 && !ref_lost, $sformatf("p %b, res %b", p, res));
        div_on = 1'b1;
        run_traffic(2000);
        check_watch("no unknown output for 3000 reference cycles");

        // Release with both clocks stopped
        $display("phase release with both clocks stopped");
        @(negedge clk_ref);
        rst_n = 1'b0;
        ref_on = 1'b0;
        div_on = 1'b0;
        #10 check_reset_values("outputs reset with the clocks stopped");
        rst_n = 1'b1;
        #10 check_reset_values("outputs hold until the clocks return");
        ref_on = 1'b1;
        div_on = 1'b1;
        run_traffic(3000);
        check_watch("no unknown output for 3000 reference cycles");

        // Stop the reference in mid-run
        $display("phase reference stopped");
        ref_on = 1'b0;
        #2000;
        check("ref_lost with the reference stopped", ref_lost === 1'b1 && code === '0 && !lock, "no ref_lost");
        ref_on = 1'b1;
        run_traffic(1000);
        check_watch("no unknown output around a stopped reference");

        finish_reset_test();
    end

endmodule
