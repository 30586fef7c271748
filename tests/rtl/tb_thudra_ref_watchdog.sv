// Reference watchdog testbench

`timescale 1ns / 1ps

module tb_thudra_ref_watchdog;

    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic rst_n = 1'bx;
    logic lost, lost_ref;

    real div_period = 8.0;
    bit  ref_running = 1'b1;
    bit  ref_stuck_high = 1'b0;
    int  false_alarms = 0;
    bit  watching_alarms = 1'b0;
    bit  straddle = 1'b0;

    // Let the reference stop after a rising edge, either low or stuck high
    initial forever begin
        if (ref_running) begin
            clk_ref = 1'b1;
            #4;
            if (ref_running || !ref_stuck_high) clk_ref = 1'b0;
            #4;
        end else begin
            #1;
        end
    end

    initial begin
        #0.3;
        forever begin
            if (!straddle) begin
                clk_div = 1'b1;
                #(div_period / 2.0);
                clk_div = 1'b0;
                #(div_period / 2.0);
            end else begin
                #1;
            end
        end
    end

    // A locked divider whose edges come alternately 0.3 ns before and 0.5 ns after the reference
    // edges, as the modulator leaves them near an integer ratio
    initial forever begin
        if (straddle) begin
            longint n;
            real    edge_time;
            n = longint'($ceil(($realtime + 0.31) / 8.0));
            edge_time = 8.0 * n + ((n % 2 == 0) ? -0.3 : 0.5);
            #(edge_time - $realtime);
            clk_div = 1'b1;
            #4;
            clk_div = 1'b0;
        end else begin
            #1;
        end
    end

    thudra_ref_watchdog dut (
        .clk_ref(clk_ref), .rst_ref_n(rst_n), .clk_div(clk_div), .rst_div_n(rst_n),
        .lost(lost), .lost_ref(lost_ref)
    );

    always @(posedge lost) if (watching_alarms) false_alarms++;

    `include "testbench.svh"

    // Stop the reference just after a rising edge and count divider edges until the flag
    task automatic stop_and_return(input string name, input real period, input bit stuck_high);
        int edges;
        int cycles;

        $display("case %s", name);
        div_period = period;
        ref_stuck_high = stuck_high;
        false_alarms = 0;
        watching_alarms = 1'b1;
        repeat (2000) @(posedge clk_ref);
        watching_alarms = 1'b0;
        check("no flag while the reference runs", false_alarms == 0 && lost === 1'b0,
              $sformatf("%0d alarms", false_alarms));

        @(posedge clk_ref);
        ref_running = 1'b0;
        edges = 0;
        while (!lost && edges < 100) begin
            @(posedge clk_div);
            edges++;
            #0.01;
        end
        $display("  flag on divider edge %0d after the last reference edge", edges);
        check("flag within 32 divider cycles", lost === 1'b1 && edges <= 32, $sformatf("%0d edges", edges));
        check("flag not before 24 divider cycles", edges >= 24, $sformatf("%0d edges", edges));

        // Hold the reference off for 5 us
        #5000;
        check("flag held while the reference is off", lost === 1'b1, "flag cleared");

        // Return the reference and wait for the handshake to finish
        ref_running = 1'b1;
        cycles = 0;
        while (!lost_ref && cycles < 20) begin
            @(posedge clk_ref);
            cycles++;
            #0.01;
        end
        check("reference side sees the flag within 3 cycles", lost_ref === 1'b1 && cycles <= 3,
              $sformatf("%0d cycles", cycles));
        cycles = 0;
        while ((lost || lost_ref) && cycles < 40) begin
            @(posedge clk_ref);
            cycles++;
        end
        check("flag clears after the acknowledge", !lost && !lost_ref, $sformatf("%0d cycles", cycles));
    endtask

    initial begin
        $display("case reset");
        #1 rst_n = 1'b0;
        #1 check("no flag after reset", lost === 1'b0 && lost_ref === 1'b0, "flag set");
        #20 rst_n = 1'b1;

        $display("case locked divider straddling the reference edges");
        @(negedge clk_div);
        straddle = 1'b1;
        false_alarms = 0;
        watching_alarms = 1'b1;
        repeat (2000) @(posedge clk_ref);
        watching_alarms = 1'b0;
        check("no flag with divider edges alternately 0.3 ns early and 0.5 ns late", false_alarms == 0 && lost === 1'b0,
              $sformatf("%0d alarms", false_alarms));
        straddle = 1'b0;

        stop_and_return("locked, 125 MHz divider", 8.0, 1'b0);
        stop_and_return("search, 246 MHz divider", 4.065, 1'b0);
        stop_and_return("spread, 124.4 MHz divider, reference stuck high", 8.04, 1'b1);
        stop_and_return("slow divider at 100 MHz", 10.0, 1'b0);

        finish_test();
    end

endmodule
