// MASH 1-1-1 reset test

`timescale 1ns / 1ps

module reset_mash111;

    logic              clk_div = 1'b0;
    logic              clock_on = 1'b0;
    logic              rst_n = 1'bx;
    logic [24:0]       word = {5'd27, 20'd209715};
    logic [3:0]        p;
    logic signed [8:0] residue;

    int random_state = 11;

    always #2 if (clock_on) clk_div = ~clk_div;

    mash111 dut (.clk_div(clk_div), .rst_n(rst_n), .word(word), .p(p), .residue(residue));

    // Count every unknown output while watching, on any change and on both clock edges
    always @(p or residue or clk_div) count_unknown($isunknown(p) || $isunknown(residue));

    `define UNKNOWN_WATCH
    `include "testbench.svh"

    task automatic check_reset_values(input string name);
        check(name, p === 4'd0 && residue === 9'sd0, $sformatf("p %b, residue %b", p, residue));
    endtask

    task automatic run_words(input int cycles);
        repeat (cycles) begin
            @(negedge clk_div);
            word = {5'(19 + ($unsigned($random(random_state)) % 9)), 20'($random(random_state))};
        end
    endtask

    initial begin
        // Assert reset at power-up with the clock stopped
        $display("phase power-up");
        #1 rst_n = 1'b0;
        #1 watching = 1'b1;
        check_reset_values("outputs reset without a clock edge");
        clock_on = 1'b1;
        repeat (5) @(posedge clk_div);
        check_reset_values("outputs stay reset while the clock runs");
        check_watch("no unknown output during reset");

        // Release between edges and run a word that changes every cycle
        $display("phase release between edges");
        @(negedge clk_div);
        #0.5 rst_n = 1'b1;
        run_words(1000);
        check_watch("no unknown output for 1000 cycles");

        // Assert reset in mid-cycle
        $display("phase reset in mid-cycle");
        @(posedge clk_div);
        #1.3 rst_n = 1'b0;
        #0.1 check_reset_values("outputs reset at once");
        repeat (3) @(posedge clk_div);
        check_reset_values("outputs stay reset");

        // Release on a clock edge
        $display("phase release on a clock edge");
        @(posedge clk_div);
        rst_n = 1'b1;
        run_words(1000);
        check_watch("no unknown output for 1000 cycles");

        // Release while the clock is stopped
        $display("phase release with the clock stopped");
        @(negedge clk_div);
        rst_n = 1'b0;
        clock_on = 1'b0;
        #10 check_reset_values("outputs reset with the clock stopped");
        rst_n = 1'b1;
        #10 check_reset_values("outputs hold until the clock returns");
        clock_on = 1'b1;
        run_words(1000);
        check_watch("no unknown output for 1000 cycles");

        finish_reset_test();
    end

endmodule
