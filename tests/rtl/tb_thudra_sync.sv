// Synchroniser testbench

`timescale 1ns / 1ps

module tb_thudra_sync;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [2:0] d = 3'b000;
    logic [2:0] q_zero;
    logic [2:0] q_preset;

    always #4 clk = ~clk;

    thudra_sync #(.WIDTH(3)) dut_zero (.clk(clk), .rst_n(rst_n), .d(d), .q(q_zero));
    thudra_sync #(.WIDTH(3), .RESET_VALUE(3'b101)) dut_preset (.clk(clk), .rst_n(rst_n), .d(d), .q(q_preset));

    `include "testbench.svh"

    initial begin
        int edges;

        $display("case reset");
        #1 rst_n = 1'b0;
        #1 check("reset value 0 without a clock edge", q_zero === 3'b000, $sformatf("q %b", q_zero));
        check("reset value from the parameter", q_preset === 3'b101, $sformatf("q %b", q_preset));

        // Release and check the two-edge latency
        $display("case latency");
        @(negedge clk) rst_n = 1'b1;
        d = 3'b110;
        edges = 0;
        while (q_zero !== 3'b110 && edges < 10) begin
            @(posedge clk);
            #0.1 edges++;
        end
        check("input appears on the second edge", edges == 2, $sformatf("%0d edges", edges));
        check("every bit passes", q_preset === 3'b110, $sformatf("q %b", q_preset));

        // Assert reset between edges
        $display("case asynchronous reset");
        #1.5 rst_n = 1'b0;
        #0.1 check("outputs reset at once", q_zero === 3'b000 && q_preset === 3'b101,
                   $sformatf("q %b %b", q_zero, q_preset));
        repeat (2) @(posedge clk);
        #0.1 check("outputs stay reset with the clock running", q_zero === 3'b000, $sformatf("q %b", q_zero));

        finish_test();
    end

endmodule
