// Cycle counter testbench

`timescale 1ns / 1ps

module tb_thudra_cycle_counter;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'b0;
    logic        abort = 1'b0;
    logic [9:0]  window = '0;
    logic        busy, done, stalled;
    logic [11:0] count;

    real div_period = 4.0;
    bit  div_running = 1'b1;

    always #4 clk_ref = ~clk_ref;

    initial run_divider(0.37);

    thudra_cycle_counter dut (
        .clk_ref(clk_ref), .rst_ref_n(rst_n), .clk_div(clk_div), .rst_div_n(rst_n),
        .start(start), .abort(abort), .window(window), .busy(busy), .done(done), .count(count), .stalled(stalled)
    );

    `define STOPPABLE_DIVIDER
    `include "testbench.svh"

    // Start one window and wait for its result, returning the cycles it took
    task automatic measure(input int cycles, output int result, output bit result_stalled, output int took);
        @(negedge clk_ref);
        window = 10'(cycles);
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
        took = 1;
        while (!done && took < 2000) begin
            @(negedge clk_ref);
            took++;
        end
        result = count;
        result_stalled = stalled;
    endtask

    task automatic run_case(input string name, input real period, input int cycles);
        int  result, took;
        bit  result_stalled;
        real expected;

        $display("case %s", name);
        div_period = period;
        div_running = 1'b1;
        expected = cycles * 8.0 / period;
        measure(cycles, result, result_stalled, took);
        $display("  count %0d, expected %.2f, %0d reference cycles", result, expected, took);
        check("count within one of the ratio", !result_stalled && $itor(result) >= expected - 1.0
              && $itor(result) <= expected + 1.0, $sformatf("count %0d", result));
        // Allow three divider cycles and three reference cycles for the two synchronisers
        check("result within the window and the synchroniser delay",
              took >= cycles && took <= cycles + 3 + $rtoi(3.0 * period / 8.0 + 0.999),
              $sformatf("%0d cycles", took));
    endtask

    initial begin
        int  result, took;
        bit  result_stalled;
        int  low, high;

        $display("case reset");
        #1 rst_n = 1'b0;
        #1 check("idle after reset", busy === 1'b0 && done === 1'b0 && count === '0, "not idle");
        #20 rst_n = 1'b1;

        run_case("search rate 246 MHz, 1 us", 4.065, 125);
        run_case("search rate 156.25 MHz, 4 us", 6.4, 500);
        run_case("locked 125 MHz, 256 cycles", 8.0, 256);
        run_case("spread 124.4 MHz, 256 cycles", 8.04, 256);
        run_case("slow 62.5 MHz, 256 cycles", 16.0, 256);

        // Saturate rather than wrap
        $display("case saturation");
        div_period = 1.0;
        measure(1000, result, result_stalled, took);
        check("count saturates at 4095", result == 4095, $sformatf("count %0d", result));

        // Stop the divider
        $display("case stopped divider");
        div_running = 1'b0;
        #50;
        measure(125, result, result_stalled, took);
        check("stalled flag with no count", result_stalled && result == 0,
              $sformatf("count %0d, stalled %b", result, result_stalled));
        check("result by the time-out", took <= 125 + 34, $sformatf("%0d cycles", took));
        measure(125, result, result_stalled, took);
        check("stalled again, no stale count", result_stalled && result == 0,
              $sformatf("count %0d, stalled %b", result, result_stalled));

        // Restart it and expect a clean count
        $display("case divider restarted");
        div_period = 6.4;
        div_running = 1'b1;
        measure(125, result, result_stalled, took);
        measure(125, result, result_stalled, took);
        check("count after restart", !result_stalled && result >= 155 && result <= 157,
              $sformatf("count %0d", result));

        // Abort a window and start the next at once
        $display("case aborted window");
        div_period = 8.0;
        begin
            int done_pulses, cycles;
            @(negedge clk_ref);
            window = 10'd256;
            start = 1'b1;
            @(negedge clk_ref) start = 1'b0;
            repeat (50) @(negedge clk_ref);
            abort = 1'b1;
            @(negedge clk_ref) abort = 1'b0;
            done_pulses = 0;
            cycles = 0;
            while (busy && cycles < 300) begin
                if (done) done_pulses++;
                @(negedge clk_ref);
                cycles++;
            end
            if (done) done_pulses++;
            check("free within 12 cycles of the abort", cycles <= 12, $sformatf("%0d cycles", cycles));
            check("no result from an aborted window", done_pulses == 0, $sformatf("%0d results", done_pulses));
            measure(125, result, result_stalled, took);
            check("next window counts from its own start", !result_stalled && result >= 124 && result <= 126,
                  $sformatf("count %0d", result));
        end

        // Run many windows at a ratio near one and collect the spread of counts
        $display("case 64 back-to-back windows at 125 MHz");
        div_period = 8.0;
        low = 9999;
        high = 0;
        repeat (64) begin
            measure(256, result, result_stalled, took);
            if (result < low) low = result;
            if (result > high) high = result;
        end
        $display("  counts %0d..%0d", low, high);
        check("every count 255..257", low >= 255 && high <= 257, $sformatf("%0d..%0d", low, high));

        finish_test();
    end

endmodule
