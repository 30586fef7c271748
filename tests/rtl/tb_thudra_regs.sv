// Register block testbench

`timescale 1ns / 1ps

module tb_thudra_regs;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'bx;
    logic [4:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic [15:0] rdata;

    logic        enable, spread_on, cancel_on, adapt_on, mode, restart, math_start;
    logic [24:0] word;
    logic [9:0]  depth;
    logic [15:0] half_period;
    logic [4:0]  base_low, base_high;
    logic [2:0]  tail_start, adapt_step;
    logic [11:0] gain_start_low, gain_start_high;

    logic        math_busy = 1'b0;
    int          restarts = 0;
    int          math_starts = 0;

    always #4 clk_ref = ~clk_ref;

    thudra_regs dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .enable(enable), .spread_on(spread_on), .cancel_on(cancel_on), .adapt_on(adapt_on),
        .word(word), .mode(mode), .depth(depth), .half_period(half_period),
        .base_low(base_low), .base_high(base_high), .tail_start(tail_start),
        .gain_start_low(gain_start_low), .gain_start_high(gain_start_high), .adapt_step(adapt_step), .restart(restart), .math_start(math_start),
        .lock(1'b1), .cal_done(1'b0), .cal_fail(1'b1), .ref_lost(1'b0), .unreachable(1'b1),
        .mode_fail(1'b0), .early(1'b1), .math_busy(math_busy), .state(4'd9), .tries(2'd2),
        .band(4'd11), .pump_code(5'd21), .gain_valid(1'b1), .gain(13'd1234), .last_count(12'd625)
    );

    always @(posedge clk_ref) begin
        if (restart) restarts++;
        if (math_start) math_starts++;
    end

    `define REGISTER_PORT
    `include "testbench.svh"

    task automatic read(input logic [4:0] address, output logic [15:0] value);
        @(negedge clk_ref);
        addr = address;
        @(negedge clk_ref);
        value = rdata;
    endtask

    task automatic clear_clamped();
        write(5'h10, 16'h0040);
    endtask

    function automatic bit clamped_flag(input logic [15:0] status);
        return status[6];
    endfunction

    // Write one register and check the stored value and the flag
    task automatic check_write(input string name, input logic [4:0] address, input logic [15:0] value,
                               input logic [15:0] expected, input bit expect_flag);
        logic [15:0] stored, status;
        clear_clamped();
        write(address, value);
        read(address, stored);
        read(5'h10, status);
        check($sformatf("%s: writes %0d, reads %0d", name, value, expected), stored == expected,
              $sformatf("reads %0d", stored));
        check($sformatf("%s: flag %0d", name, expect_flag), clamped_flag(status) == expect_flag,
              $sformatf("status %h", status));
    endtask

    // Commit a channel and check the word it holds
    task automatic check_channel(input string name, input real n, input bit high, input real expected,
                                 input bit expect_flag);
        logic [24:0] value;
        logic [15:0] status;
        int          earlier;
        value = channel(n);
        clear_clamped();
        earlier = restarts;
        write(5'h01, value[15:0]);
        check($sformatf("%s: fraction alone does not commit", name), restarts == earlier, "restart on staging");
        write(5'h02, {3'd0, high, 3'd0, value[24:20], value[19:16]});
        read(5'h10, status);
        check($sformatf("%s: word %.6f", name, expected),
              word == channel(expected) || word == channel(expected) + 1 || word == channel(expected) - 1,
              $sformatf("word %.6f", real'(word) / 1048576.0));
        check($sformatf("%s: mode %0d", name, high), mode == high, "mode differs");
        check($sformatf("%s: flag %0d", name, expect_flag), clamped_flag(status) == expect_flag,
              $sformatf("status %h", status));
        check($sformatf("%s: commit restarts the calibration", name), restarts == earlier + 1,
              $sformatf("%0d restarts", restarts - earlier));
    endtask

    initial begin
        logic [15:0] value;
        int          earlier;

        $display("case reset values");
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        read(5'h00, value);
        check("control: enable, spread, cancellation and adaptation on", value == 16'h000F, $sformatf("%h", value));
        read(5'h02, value);
        check("channel 27.2, high mode", value == 16'h11B3 && word == channel(27.2) && mode == 1'b1,
              $sformatf("%h", value));
        read(5'h01, value);
        check("channel fraction", value == 16'h3333, $sformatf("%h", value));
        read(5'h03, value);
        check("spread depth 328 (0.50%)", value == 16'd328, $sformatf("%0d", value));
        read(5'h04, value);
        check("half-period 2000 cycles", value == 16'd2000, $sformatf("%0d", value));
        check("pump bases 25", base_low == 5'd25 && base_high == 5'd25, "bases differ");
        check("tail start code 3", tail_start == 3'd3, "tail start differs");
        read(5'h08, value);
        check("low-mode gain start 950 (0.928 a pump code)", value == 16'd950 && gain_start_low == 12'd950,
              $sformatf("%0d", value));
        read(5'h0A, value);
        check("high-mode gain start 699 (0.683 a pump code)", value == 16'd699 && gain_start_high == 12'd699,
              $sformatf("%0d", value));
        check("arithmetic started after reset", math_starts == 1, $sformatf("%0d starts", math_starts));

        $display("case status read-back");
        read(5'h10, value);
        check("status bits", value == 16'h9095, $sformatf("%h", value));
        read(5'h11, value);
        check("calibration read-back", value == {5'd0, 2'd2, 5'd21, 4'd11}, $sformatf("%h", value));
        read(5'h12, value);
        check("gain read-back", value == 16'h84D2, $sformatf("%h", value));
        read(5'h13, value);
        check("last count read-back", value == 16'd625, $sformatf("%0d", value));

        $display("case channel windows");
        check_channel("low 20.0", 20.0, 1'b0, 20.0, 1'b0);
        check_channel("low 19.52", 19.52, 1'b0, 19.52, 1'b0);
        check_channel("low 19.0 below the window", 19.0, 1'b0, 19.52, 1'b1);
        check_channel("low 21.0 above the window", 21.0, 1'b0, 20.48, 1'b1);
        check_channel("low mode with a high-mode word", 27.2, 1'b0, 20.48, 1'b1);
        check_channel("high 27.84", 27.84, 1'b1, 27.84, 1'b0);
        check_channel("high 26.0 below the window", 26.0, 1'b1, 26.56, 1'b1);
        check_channel("high 27.9 above the window", 27.9, 1'b1, 27.84, 1'b1);
        check_channel("high mode with a low-mode word", 20.0, 1'b1, 26.56, 1'b1);

        $display("case field limits");
        check_write("depth in range", 5'h03, 16'd500, 16'd500, 1'b0);
        check_write("depth above 1%", 5'h03, 16'd1000, 16'd655, 1'b1);
        check_write("depth beyond the field", 5'h03, 16'hFFFF, 16'd655, 1'b1);
        check_write("half-period in range", 5'h04, 16'd4000, 16'd4000, 1'b0);
        check_write("half-period 10", 5'h04, 16'd10, 16'd250, 1'b1);
        check_write("half-period 0", 5'h04, 16'd0, 16'd250, 1'b1);
        check_write("low base 31", 5'h05, 16'd31, 16'd31, 1'b0);
        check_write("low base 4", 5'h05, 16'd4, 16'd8, 1'b1);
        check_write("high base 40", 5'h06, 16'd40, 16'd31, 1'b1);
        check_write("high base 33, which a 5-bit field would wrap to 1", 5'h06, 16'd33, 16'd31, 1'b1);
        check_write("tail start 0", 5'h07, 16'd0, 16'd1, 1'b1);
        check_write("tail start 9", 5'h07, 16'd9, 16'd7, 1'b1);
        check_write("tail start 4", 5'h07, 16'd4, 16'd4, 1'b0);
        check_write("low-mode gain start 4095", 5'h08, 16'd4095, 16'd4095, 1'b0);
        check_write("low-mode gain start 9000", 5'h08, 16'd9000, 16'd4095, 1'b1);
        check_write("high-mode gain start 4096", 5'h0A, 16'd4096, 16'd4095, 1'b1);
        check_write("high-mode gain start 600", 5'h0A, 16'd600, 16'd600, 1'b0);
        check_write("adaptation step 8", 5'h09, 16'd8, 16'd7, 1'b1);

        $display("case flag is sticky until cleared");
        clear_clamped();
        write(5'h03, 16'd2000);
        write(5'h03, 16'd300);
        read(5'h10, value);
        check("flag stays after a later good write", value[6], $sformatf("status %h", value));
        clear_clamped();
        read(5'h10, value);
        check("flag cleared by writing 1", !value[6], $sformatf("status %h", value));

        $display("case control");
        earlier = restarts;
        write(5'h00, 16'h0013);
        @(negedge clk_ref);
        check("restart bit gives one pulse", restarts == earlier + 1, $sformatf("%0d", restarts - earlier));
        read(5'h00, value);
        check("restart bit reads 0, cancellation off", value == 16'h0003, $sformatf("%h", value));
        check("cancellation and adaptation off", !cancel_on && !adapt_on && enable && spread_on, "control differs");

        $display("case arithmetic requests while busy");
        math_busy = 1'b1;
        earlier = math_starts;
        write(5'h03, 16'd328);
        write(5'h04, 16'd2000);
        repeat (4) @(negedge clk_ref);
        check("no start while busy", math_starts == earlier, $sformatf("%0d", math_starts - earlier));
        math_busy = 1'b0;
        repeat (4) @(negedge clk_ref);
        check("one start once free", math_starts == earlier + 1, $sformatf("%0d", math_starts - earlier));

        $display("case read-only and unused addresses");
        write(5'h11, 16'hFFFF);
        write(5'h1F, 16'hFFFF);
        read(5'h1F, value);
        check("unused address reads 0", value == 16'd0, $sformatf("%h", value));
        read(5'h11, value);
        check("read-only register keeps its source", value == {5'd0, 2'd2, 5'd21, 4'd11}, $sformatf("%h", value));

        finish_test();
    end

endmodule
