// Cancellation testbench

`timescale 1ns / 1ps

module tb_thudra_cancel;

    localparam real PERIOD = 8.0;
    localparam real SLOW_WINDOW = 0.9;
    localparam real DECISION = 4.6;
    localparam int  FIRST_VALID = 8;
    localparam real IDEAL_GAIN = 13.9;
    localparam int  RESIDUE_FRACTION = 9;

    logic              clk_div = 1'b0;
    logic              rst_n = 1'bx;
    logic              run = 1'b0;
    logic              adapt = 1'b0;
    logic              hold = 1'b0;
    logic [12:0]       gain_start = 13'd3558;
    logic [2:0]        adapt_step = 3'd2;
    logic              charge_up = 1'b0;
    logic [11:0]       res;
    logic [12:0]       gain;
    logic [3:0]        p;
    logic signed [RESIDUE_FRACTION+2:0] residue;
    real               word_value = 27.2;
    logic [24:0]       word;
    real               fraction;

    int random_state = 17;

    mash111 #(.RESIDUE_FRACTION(RESIDUE_FRACTION)) modulator (
        .clk_div(clk_div), .rst_n(rst_n), .word(word), .p(p), .residue(residue)
    );

    thudra_cancel #(.RESIDUE_FRACTION(RESIDUE_FRACTION)) dut (
        .clk_div(clk_div), .rst_n(rst_n), .run(run), .adapt(adapt), .hold(hold), .residue(residue),
        .gain_start(gain_start), .adapt_step(adapt_step), .charge_up(charge_up), .res(res), .gain(gain)
    );

    `include "testbench.svh"

    // Sink units less source units, positive for a positive residue
    function automatic int code_value(input logic [11:0] code);
        return int'(code[11:6]) - int'(code[5:0]);
    endfunction

    // Track the phase error of each divider edge from the moduli, apart from the residue output.
    // The modulus shown after edge k sets the interval from edge k + 1 to edge k + 2. Edges are
    // numbered from the start of the run, edge k belonging to the reference edge at k periods.
    real phase_sum [4];
    int  residue_seen [4];
    int  edge_index = 0;
    int  release_index = 0;

    always @(posedge clk_div) begin
        edge_index++;
        #0.01;
        residue_seen[edge_index % 4] = residue;
        phase_sum[edge_index % 4] = (rst_n !== 1'b1 || edge_index - release_index < FIRST_VALID) ? 0.0
                                  : phase_sum[(edge_index - 1) % 4] + real'(p) + 16.0 - fraction;
    end

    function automatic real phase_at(input int index);
        return index >= 2 ? phase_sum[(index - 2) % 4] : 0.0;
    endfunction

    // Divider output
    // Each edge rises at its reference edge, moved by its own phase error in oscillator periods
    // when follow_phase is set (late for a positive error), and stays high for high_time.
    real high_time = PERIOD / 2.0;
    bit  follow_phase = 1'b0;
    int  rise_index = 1;

    initial begin
        forever begin
            real rise;
            rise = rise_index * PERIOD;
            if (follow_phase) rise += phase_at(rise_index) * PERIOD / word_value;
            if (rise > $realtime) #(rise - $realtime);
            clk_div = 1'b1;
            #(high_time);
            clk_div = 1'b0;
            rise_index++;
        end
    end

    // Watch the DAC code against qwin, which opens at each reference edge
    real window_width = SLOW_WINDOW;
    bit  in_window = 1'b0;
    int  window_changes = 0;
    int  off_edge_changes = 0;
    real last_fall = -1.0;

    always @(negedge clk_div) last_fall = $realtime;

    always @(res) begin
        if (in_window) window_changes++;
        if ($realtime != last_fall) off_edge_changes++;
    end

    // Sample the code at each window and decide the comparator after it
    int  window_code;
    real window_phase;
    real net_charge;
    real uncancelled;
    bit  feed_early = 1'b0;
    bit  collecting = 1'b0;
    real sum_net_squared, sum_uncancelled_squared, sum_gain;
    int  samples;
    real worst_code_gap, code_gap;
    real sum_codes, sum_products, largest_product;
    int  noise;
    int  reference_index = 0;
    int  unbalanced = 0;

    initial begin
        forever begin
            reference_index++;
            if (reference_index * PERIOD > $realtime) #(reference_index * PERIOD - $realtime);
            in_window = 1'b1;
            window_code = code_value(res);
            if (collecting && run && (int'(res[11:6]) + int'(res[5:0]) < 62 || int'(res[11:6]) + int'(res[5:0]) > 63
                || res[11:6] > 6'd62 || res[5:0] > 6'd62))
                unbalanced++;
            window_phase = phase_at(reference_index);
            #(window_width);
            in_window = 1'b0;
            #(DECISION - window_width);

            // Net charge in DAC units, with comparator noise of up to 0.4 units
            noise = $random(random_state) % 400;
            uncancelled = IDEAL_GAIN * window_phase;
            net_charge = uncancelled - window_code + real'(noise) / 1000.0;
            charge_up = feed_early ? window_phase < 0.0 : net_charge > 0.0;

            if (collecting) begin
                samples++;
                sum_net_squared += (uncancelled - window_code) * (uncancelled - window_code);
                sum_uncancelled_squared += uncancelled * uncancelled;
                sum_gain += real'(gain) / 256.0;
                code_gap = real'(window_code) - real'(gain) / 256.0 * window_phase;
                if (code_gap < 0.0) code_gap = -code_gap;
                if (code_gap > worst_code_gap) worst_code_gap = code_gap;
            end
        end
    end

    // Compare the codes with the exact product from the residue that made them
    always @(posedge clk_div) begin
        #0.03;
        if (collecting && edge_index > 2) begin
            real product;
            product = real'(residue_seen[(edge_index - 2) % 4]) / real'(1 << RESIDUE_FRACTION) * real'(gain) / 256.0;
            if (product > 62.0) product = 62.0;
            if (product < -62.0) product = -62.0;
            sum_codes += real'(code_value(res));
            sum_products += product;
            if (product > largest_product) largest_product = product;
            if (-product > largest_product) largest_product = -product;
        end
    end

    task automatic start_collecting();
        samples = 0;
        sum_net_squared = 0.0;
        sum_uncancelled_squared = 0.0;
        sum_gain = 0.0;
        worst_code_gap = 0.0;
        sum_codes = 0.0;
        sum_products = 0.0;
        largest_product = 0.0;
        collecting = 1'b1;
    endtask

    task automatic restart(input real start_gain, input bit adapting, input bit early_fed);
        @(negedge clk_div);
        run = 1'b0;
        gain_start = 13'($rtoi(start_gain * 256.0 + 0.5));
        adapt = adapting;
        feed_early = early_fed;
        repeat (4) @(negedge clk_div);
        run = 1'b1;
    endtask

    // Reset the modulator onto a new channel word
    task automatic set_word(input real value);
        follow_phase = 1'b0;
        @(negedge clk_div);
        rst_n = 1'b0;
        word_value = value;
        word = channel(value);
        fraction = real'(word[19:0]) / 1048576.0 + real'(word[24:20]);
        #1 rst_n = 1'b1;
        release_index = edge_index;
    endtask

    // Adapt from a start value and report the mean gain over the last 2000 cycles
    task automatic adapt_from(input string name, input real start_gain, input bit early_fed, output real final_gain,
                              output real cancellation_db);
        $display("case %s", name);
        restart(start_gain, 1'b1, early_fed);
        window_changes = 0;
        collecting = 1'b0;
        repeat (8000) @(posedge clk_div);
        start_collecting();
        repeat (2000) @(posedge clk_div);
        collecting = 1'b0;
        final_gain = sum_gain / samples;
        cancellation_db = 10.0 * $log10(sum_uncancelled_squared / sum_net_squared);
        $display("  gain from %.2f to %.3f (right value %.2f), cancellation %.1f dB", start_gain, final_gain,
                 IDEAL_GAIN, cancellation_db);
    endtask

    // Run the divider with its phase error at its shortest high time and count code changes in the window
    task automatic shortest_high_time(input string name, input real value, input real width);
        real highest;
        highest = value * 0.125;
        $display("case %s mode at %.2f, high for 8 cycles at %.2f GHz (%.3f ns), %.2f ns window", name, value, highest,
                 8.0 / highest, width);
        window_width = width;
        set_word(value);
        high_time = 8.0 / highest;
        restart(IDEAL_GAIN * 27.2 / value, 1'b0, 1'b0);
        repeat (20) @(posedge clk_div);
        follow_phase = 1'b1;
        repeat (20) @(posedge clk_div);
        window_changes = 0;
        off_edge_changes = 0;
        start_collecting();
        repeat (4000) @(posedge clk_div);
        collecting = 1'b0;
        $display("  %0d code changes inside 4000 windows, worst |code - gain x phase| %.3f", window_changes,
                 worst_code_gap);
        window_width = SLOW_WINDOW;
        if (width > 1.5) begin
            check("code changes inside a window this wide are seen", window_changes > 0, "none seen");
            follow_phase = 1'b0;
            high_time = PERIOD / 2.0;
            return;
        end
        check("code stable through every window", window_changes == 0, $sformatf("%0d changes", window_changes));
        check("code changes only on falling edges", off_edge_changes == 0, $sformatf("%0d changes", off_edge_changes));
        check("code in each window matches its own edge's phase within 1.1 units", worst_code_gap < 1.1,
              $sformatf("%.3f", worst_code_gap));
        follow_phase = 1'b0;
        high_time = PERIOD / 2.0;
    endtask

    initial begin
        real final_gain, cancellation_db, drift;

        word = channel(word_value);
        fraction = real'(word[19:0]) / 1048576.0 + real'(word[24:20]);

        $display("case reset");
        #1 rst_n = 1'b0;
        #1 check("code 0 and gain 0 in reset", res === 12'd0 && gain === 13'd0, $sformatf("res %b, gain %0d", res, gain));
        @(negedge clk_div);
        #1 rst_n = 1'b1;
        release_index = edge_index;
        repeat (20) @(posedge clk_div);
        check("code 0 while not running", res === 12'd0 && gain == gain_start, $sformatf("res %b", res));

        // Fixed gain: timing, alignment and error feedback
        $display("case fixed gain %.1f, 50%% duty, %.2f ns window", IDEAL_GAIN, SLOW_WINDOW);
        restart(IDEAL_GAIN, 1'b0, 1'b0);
        repeat (50) @(posedge clk_div);
        window_changes = 0;
        off_edge_changes = 0;
        start_collecting();
        repeat (4000) @(posedge clk_div);
        collecting = 1'b0;
        drift = sum_codes - sum_products;
        $display("  worst |code - gain x phase| %.3f, sum of codes less sum of products %.3f", worst_code_gap, drift);
        check("code changes only on falling edges", off_edge_changes == 0, $sformatf("%0d changes", off_edge_changes));
        check("code stable through every window", window_changes == 0, $sformatf("%0d changes", window_changes));
        check("code in each window matches its own edge's phase within 1.1 units", worst_code_gap < 1.1,
              $sformatf("%.3f", worst_code_gap));
        check("error feedback keeps the summed rounding error within one unit", drift < 1.0 && drift > -1.0,
              $sformatf("%.3f", drift));
        check("source and sink add up to 62 or 63 units in every window", unbalanced == 0,
              $sformatf("%0d windows", unbalanced));

        // The residue stays within about 1.9 periods, so even the largest gain only reaches the
        // limit now and then
        $display("case largest gain, codes limited");
        restart(31.99, 1'b0, 1'b0);
        repeat (10) @(posedge clk_div);
        start_collecting();
        begin
            int largest;
            largest = 0;
            repeat (4000) begin
                @(posedge clk_div);
                #0.5 if (code_value(res) > largest) largest = code_value(res);
                if (-code_value(res) > largest) largest = -code_value(res);
            end
            collecting = 1'b0;
            $display("  largest magnitude %0d, largest product %.2f", largest, largest_product);
            check("magnitude follows the largest product within a unit and never passes 62",
                  largest <= 62 && real'(largest) > largest_product - 1.0 && real'(largest) < largest_product + 1.0,
                  $sformatf("largest %0d against %.2f", largest, largest_product));
        end

        // Both modes' shortest divider high time, the divider edge moved by its phase error
        shortest_high_time("low", 20.48, SLOW_WINDOW);
        shortest_high_time("high", 27.84, SLOW_WINDOW);

        // A window reaching past the earliest falling edge, 1.7 ns, must show changes
        shortest_high_time("high", 27.84, 2.0);
        set_word(27.2);

        // Adaptation from wrong starts, below and above
        adapt_from("adapt from 6.0 with the net-charge comparator", 6.0, 1'b0, final_gain, cancellation_db);
        check("gain settles within 0.25 of the right value", final_gain > IDEAL_GAIN - 0.25 && final_gain < IDEAL_GAIN + 0.25,
              $sformatf("%.3f", final_gain));
        check("cancellation of at least 15 dB", cancellation_db >= 15.0, $sformatf("%.1f dB", cancellation_db));
        check("code stable through every window while adapting", window_changes == 0,
              $sformatf("%0d changes", window_changes));

        adapt_from("adapt from 24.0 with the net-charge comparator", 24.0, 1'b0, final_gain, cancellation_db);
        check("gain settles within 0.25 of the right value", final_gain > IDEAL_GAIN - 0.25 && final_gain < IDEAL_GAIN + 0.25,
              $sformatf("%.3f", final_gain));

        // The detector's edge order has the residue's sign whatever the gain
        adapt_from("adapt from 13.9 fed with early", IDEAL_GAIN, 1'b1, final_gain, cancellation_db);
        check("gain runs away from the right value", final_gain < IDEAL_GAIN - 3.0 || final_gain > IDEAL_GAIN + 3.0,
              $sformatf("%.3f", final_gain));
        check("cancellation is lost", cancellation_db < 6.0, $sformatf("%.1f dB", cancellation_db));

        // The earlier 3.5 ns window with a 2.35 ns high time, so the watch must see the falling edge
        // land inside the window
        $display("case earlier 3.5 ns window, falling edge inside it (high time 2.35 ns)");
        restart(IDEAL_GAIN, 1'b0, 1'b0);
        high_time = 2.35;
        window_width = 3.5;
        window_changes = 0;
        repeat (1000) @(posedge clk_div);
        $display("  %0d code changes inside 1000 windows", window_changes);
        check("code changes inside the window are seen", window_changes > 0, "none seen");
        high_time = PERIOD / 2.0;
        window_width = SLOW_WINDOW;

        $display("case hold while the reference is lost");
        restart(5.0, 1'b1, 1'b0);
        repeat (100) @(posedge clk_div);
        @(negedge clk_div) hold = 1'b1;
        begin
            logic [12:0] held_gain;
            int          nonzero;
            repeat (3) @(posedge clk_div);
            held_gain = gain;
            nonzero = 0;
            repeat (200) begin
                @(posedge clk_div);
                #0.5 if (res !== 12'd0) nonzero++;
            end
            check("code 0 and gain frozen in hold", nonzero == 0 && gain == held_gain,
                  $sformatf("%0d nonzero codes, gain %0d to %0d", nonzero, held_gain, gain));
        end
        hold = 1'b0;

        finish_test();
    end

endmodule
