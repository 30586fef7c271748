// Handshake testbench

`timescale 1ns / 1ps

module tb_thudra_handshake;

    logic        src_clk = 1'b0;
    logic        dst_clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [31:0] src_data = 32'h0000_FFFF;
    logic [31:0] dst_data;
    logic        dst_valid;

    real dst_half = 2.0;
    int  torn = 0;
    int  random_state = 5;

    always #4 src_clk = ~src_clk;
    always #(dst_half) dst_clk = ~dst_clk;

    thudra_handshake #(.WIDTH(32), .RESET_VALUE(32'h0000_FFFF)) dut (
        .src_clk(src_clk), .src_rst_n(rst_n), .src_data(src_data),
        .dst_clk(dst_clk), .dst_rst_n(rst_n), .dst_data(dst_data), .dst_valid(dst_valid)
    );

    // Every word carries its own complement, so a word mixed from two values shows at once
    function automatic logic [31:0] pattern(input logic [15:0] value);
        return {value, ~value};
    endfunction

    always @(posedge dst_clk)
        if (rst_n && dst_data[31:16] !== ~dst_data[15:0]) torn++;

    `include "testbench.svh"

    // Change the source every cycle for a while, then hold it and wait for the copy
    task automatic run_case(input string name, input real half_period);
        int cycles;
        int bound;
        logic [31:0] final_word;

        $display("case %s", name);
        dst_half = half_period;
        torn = 0;
        repeat (2000) begin
            @(negedge src_clk);
            src_data = pattern(16'($random(random_state)));
        end
        final_word = pattern(16'($random(random_state)));
        @(negedge src_clk) src_data = final_word;
        cycles = 0;
        while (dst_data !== final_word && cycles < 200) begin
            @(posedge src_clk);
            cycles++;
        end
        check("no mixed word at the destination", torn == 0, $sformatf("%0d mixed samples", torn));
        check("destination takes the last word", dst_data === final_word,
              $sformatf("dst %h, src %h", dst_data, final_word));
        // Allow one transfer in flight and one more, each three cycles of either clock
        bound = 6 + $rtoi(6.0 * 2.0 * half_period / 8.0 + 0.999);
        check("within two transfers", cycles <= bound, $sformatf("%0d cycles, bound %0d", cycles, bound));
        $display("  copy after %0d source cycles", cycles);
    endtask

    initial begin
        $display("case reset");
        #1 rst_n = 1'b0;
        #1 check("reset value before any transfer", dst_data === 32'h0000_FFFF && dst_valid === 1'b0,
                 $sformatf("dst %h, valid %b", dst_data, dst_valid));
        #20 rst_n = 1'b1;
        repeat (20) @(posedge src_clk);
        check("valid after the first transfer", dst_valid === 1'b1, "valid low");

        run_case("destination at 246 MHz", 2.033);
        run_case("destination at 125.3 MHz", 3.99);
        run_case("destination at 40 MHz", 12.5);

        finish_test();
    end

endmodule
