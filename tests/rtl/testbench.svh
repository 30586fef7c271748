// Testbench bookkeeping

int passed = 0;
int failed = 0;

// Count one check and print its line
task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
        passed++;
        $display("  pass  %s", name);
    end else begin
        failed++;
        $display("  FAIL  %s (%s)", name, detail);
    end
endtask

// Print the totals and end the run, failing it if any check failed
task automatic finish_test();
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
endtask

// Convert a division ratio to the 5.20 channel word
function automatic logic [24:0] channel(input real n);
    return 25'($rtoi(n * 1048576.0 + 0.5));
endfunction

// The sections below use a testbench's own signals, so a testbench defines the matching macro
// ahead of the include to take one in.

`ifdef REGISTER_PORT
// Write one register, holding we for a single reference edge
task automatic write(input logic [4:0] address, input logic [15:0] value);
    @(negedge clk_ref);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge clk_ref);
    we = 1'b0;
endtask
`endif

`ifdef STOPPABLE_DIVIDER
// Run clk_div at div_period from a start offset, and hold it low while div_running is clear
task automatic run_divider(input real offset);
    #(offset);
    forever begin
        if (div_running) begin
            clk_div = 1'b1;
            #(div_period / 2.0);
            clk_div = 1'b0;
            #(div_period / 2.0);
        end else begin
            #1;
        end
    end
endtask
`endif

`ifdef UNKNOWN_WATCH
// Unknown-output tallies, since the last check and in all
bit watching = 1'b0;
int unknown_count = 0;
int unknown_total = 0;

// Tally one unknown sample while watching
task automatic count_unknown(input bit unknown);
    if (watching && unknown) begin
        unknown_count++;
        unknown_total++;
    end
endtask

// Check the tally since the last check and clear it
task automatic check_watch(input string name);
    check(name, unknown_count == 0, $sformatf("%0d unknown samples", unknown_count));
    unknown_count = 0;
endtask

// Stop watching and print the unknown total ahead of the totals
task automatic finish_reset_test();
    watching = 1'b0;
    $display("unknown output samples: %0d", unknown_total);
    finish_test();
endtask
`endif
