// Lock detector testbench

`timescale 1ns / 1ps

module tb_thudra_lock_detect;

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n = 1'bx;
    logic        enable = 1'b0;
    logic        phase_error = 1'b0;
    logic        count_start, count_busy, count_done, count_stalled, lock;
    logic [9:0]  count_window;
    logic [11:0] count;

    real div_period = 8.0;
    bit  div_running = 1'b1;
    int  flag_every = 0;

    always #4 clk_ref = ~clk_ref;

    initial run_divider(0.45);

    // Raise the phase-error flag for one reference cycle in every flag_every
    int ref_cycle = 0;
    always @(posedge clk_ref) begin
        ref_cycle++;
        phase_error <= flag_every > 0 && (ref_cycle % flag_every) == 0;
    end

    thudra_cycle_counter counter (
        .clk_ref(clk_ref), .rst_ref_n(rst_n), .clk_div(clk_div), .rst_div_n(rst_n),
        .start(count_start), .abort(1'b0), .window(count_window), .busy(count_busy), .done(count_done),
        .count(count), .stalled(count_stalled)
    );

    thudra_lock_detect dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .enable(enable), .phase_error(phase_error),
        .count_start(count_start), .count_window(count_window), .count_busy(count_busy),
        .count_done(count_done), .count(count), .count_stalled(count_stalled), .lock(lock)
    );

    `define STOPPABLE_DIVIDER
    `include "testbench.svh"

    // Wait for the next window result and report the lock flag just after it
    task automatic next_window(output int result, output bit locked);
        do @(posedge clk_ref); while (!count_done);
        result = count;
        @(negedge clk_ref);
        locked = lock;
    endtask

    // Start from disabled and return the lock state after each of a number of windows
    bit locked [8];
    int counts [8];

    task automatic windows_from_start(input int number);
        @(negedge clk_ref) enable = 1'b0;
        repeat (300) @(negedge clk_ref);
        enable = 1'b1;
        for (int i = 0; i < number; i++) begin
            int result;
            bit locked_now;
            next_window(result, locked_now);
            counts[i] = result;
            locked[i] = locked_now;
        end
    endtask

    initial begin
        int result;
        bit locked_now;
        int any_lock;

        $display("case reset");
        #1 rst_n = 1'b0;
        #1 check("no lock after reset", lock === 1'b0 && count_start === 1'b0, "lock set");
        #20 rst_n = 1'b1;

        $display("case locked loop, flag low");
        div_period = 8.0;
        windows_from_start(3);
        $display("  counts %0d %0d %0d", counts[0], counts[1], counts[2]);
        check("no lock after one good window", !locked[0], "lock after one window");
        check("lock after the second good window", locked[1] && locked[2], "no lock");

        $display("case flag for one cycle in lock");
        flag_every = 1000000;
        ref_cycle = 1000000 - 100;
        next_window(result, locked_now);
        check("lock lost after the window with the flag", !locked_now, "still locked");
        flag_every = 0;
        next_window(result, locked_now);
        check("one good window is not enough to relock", !locked_now, "relocked after one window");
        next_window(result, locked_now);
        check("relock after two good windows", locked_now, "no relock");

        $display("case frequency steps by 1 percent in lock");
        div_period = 8.0 / 1.01;
        next_window(result, locked_now);
        next_window(result, locked_now);
        $display("  count %0d", result);
        check("lock lost after one window two counts off", !locked_now, "still locked");

        $display("case two counts off");
        div_period = 8.0 * 256.0 / 258.0;
        windows_from_start(4);
        $display("  counts %0d %0d %0d %0d", counts[0], counts[1], counts[2], counts[3]);
        check("no lock at 258 counts", !locked[1] && !locked[2] && !locked[3], "locked");

        $display("case one count off");
        div_period = 8.0 * 256.0 / 257.0;
        windows_from_start(3);
        $display("  counts %0d %0d %0d", counts[0], counts[1], counts[2]);
        check("lock at 257 counts", locked[1] && locked[2], "no lock");

        // A dead pump 0.3% from the target passes the count but trips the phase flag
        $display("case dead pump 0.3 percent off, flag every 100 cycles");
        div_period = 8.0 / 1.003;
        flag_every = 100;
        windows_from_start(8);
        any_lock = 0;
        for (int i = 0; i < 8; i++) any_lock += locked[i];
        $display("  counts %0d %0d %0d %0d", counts[0], counts[1], counts[2], counts[3]);
        check("counts within one", counts[0] >= 255 && counts[0] <= 257 && counts[3] >= 255 && counts[3] <= 257,
              $sformatf("counts %0d, %0d", counts[0], counts[3]));
        check("never locks with the flag set", any_lock == 0, $sformatf("%0d windows locked", any_lock));

        $display("case same offset, flag low");
        flag_every = 0;
        windows_from_start(3);
        check("count rule alone would lock", locked[1] && locked[2], "no lock");

        $display("case disable in lock");
        @(negedge clk_ref) enable = 1'b0;
        @(negedge clk_ref);
        @(negedge clk_ref);
        check("lock clears within two cycles of disable", lock === 1'b0, "still locked");

        $display("case stopped divider");
        div_running = 1'b0;
        div_period = 8.0;
        windows_from_start(3);
        check("no lock with a stopped divider", !locked[0] && !locked[1] && !locked[2], "locked");
        div_running = 1'b1;

        finish_test();
    end

endmodule
