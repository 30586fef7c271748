// Spread profile testbench

`timescale 1ns / 1ps

module tb_thudra_spread_profile;

    localparam int  HALF = 2000;
    localparam int  DEPTH = 328;
    localparam int  LATENCY = 5;
    localparam int  PERIODS = 4;
    localparam int  SEGMENTS = 8;
    localparam real ONE = 1048576.0;

    logic              clk_div = 1'b0;
    logic              rst_n = 1'bx;
    logic              clear = 1'b1;
    logic              enable = 1'b0;
    logic [24:0]       word = '0;
    logic [15:0]       step = '0;
    logic [15:0]       half_period = 16'(HALF);
    logic [24:0]       profile_word;
    logic [3:0]        p;
    logic signed [8:0] residue;

    always #4 clk_div = ~clk_div;

    thudra_spread_profile dut (
        .clk_div(clk_div), .rst_n(rst_n), .clear(clear), .enable(enable), .word(word), .step(step),
        .half_period(half_period), .profile_word(profile_word)
    );

    mash111 modulator (.clk_div(clk_div), .rst_n(rst_n && !clear), .word(profile_word), .p(p), .residue(residue));

    `include "testbench.svh"

    // Steps taken into the triangle after k steps from the top
    function automatic longint triangle(input longint k, input int half);
        longint phase;
        phase = k % (2 * half);
        return phase <= half ? phase : 2 * half - phase;
    endfunction

    // Set the step as the channel arithmetic does
    function automatic logic [15:0] step_for(input logic [24:0] value, input int depth_code, input int half);
        longint peak;
        peak = (longint'(value) * depth_code) >> 16;
        return 16'((peak << 4) / half);
    endfunction

    real   words_seen [PERIODS * 2 * HALF + LATENCY + 1];
    real   segment_n [SEGMENTS];
    real   segment_ideal [SEGMENTS];

    task automatic run_case(input real n);
        longint top, expected, k;
        int     word_errors, first_step, cycle, index, segment;
        int     n_low, n_high;
        real    value, ideal, worst_ideal, gap, word_low, word_high, mean_n, mean_ideal;
        real    segment_worst;
        bit     started;

        $display("case N = %.3f, depth %0d, half-period %0d", n, DEPTH, HALF);
        clear = 1'b1;
        enable = 1'b0;
        word = channel(n);
        step = step_for(word, DEPTH, HALF);
        half_period = 16'(HALF);
        repeat (4) @(negedge clk_div);
        clear = 1'b0;
        repeat (20) @(negedge clk_div);
        check("word sits at N while stopped", profile_word == word, $sformatf("%.6f", real'(profile_word) / ONE));
        enable = 1'b1;

        // Follow the word and the modulus from the first step on
        top = longint'(word) * 16;
        word_errors = 0;
        worst_ideal = 0.0;
        word_low = 99.0;
        word_high = 0.0;
        n_low = 99;
        n_high = 0;
        started = 1'b0;
        first_step = 0;
        cycle = 0;
        for (int s = 0; s < SEGMENTS; s++) begin
            segment_n[s] = 0.0;
            segment_ideal[s] = 0.0;
        end
        while (!started || cycle - first_step < PERIODS * 2 * HALF + LATENCY) begin
            @(posedge clk_div);
            #1;
            if (!started && profile_word != word) begin
                started = 1'b1;
                first_step = cycle;
            end
            if (started) begin
                index = cycle - first_step;
                k = index + 1;
                expected = (top - longint'(step) * triangle(k, HALF)) >> 4;
                if (longint'(profile_word) != expected) word_errors++;
                value = real'(profile_word) / ONE;
                ideal = n * (1.0 - 0.005 * real'(triangle(k, HALF)) / HALF);
                gap = value - ideal;
                if (gap < 0.0) gap = -gap;
                if (gap > worst_ideal) worst_ideal = gap;
                if (value < word_low) word_low = value;
                if (value > word_high) word_high = value;
                if (index < PERIODS * 2 * HALF) begin
                    words_seen[index] = ideal;
                end
                // The modulus shows the word it took LATENCY edges earlier
                if (index >= LATENCY && index < PERIODS * 2 * HALF + LATENCY) begin
                    segment = ((index - LATENCY) % (2 * HALF)) * SEGMENTS / (2 * HALF);
                    segment_n[segment] += real'(p) + 16.0;
                    segment_ideal[segment] += words_seen[index - LATENCY];
                    if (int'(p) + 16 < n_low) n_low = int'(p) + 16;
                    if (int'(p) + 16 > n_high) n_high = int'(p) + 16;
                end
            end
            cycle++;
        end

        $display("  word %.6f..%.6f, N %0d..%0d, worst gap to N(1 - 0.005 tri) %.2e", word_low, word_high,
                 n_low, n_high, worst_ideal);
        check("word follows the triangle exactly, period 2 x half-period", word_errors == 0,
              $sformatf("%0d cycles", word_errors));
        check("word within 1e-4 of N(1 - 0.005 tri)", worst_ideal < 1.0e-4, $sformatf("%.2e", worst_ideal));
        check("word never above N, so no wrap", word_high <= real'(word) / ONE + 1.0e-9,
              $sformatf("highest %.6f", word_high));
        check("lowest word N(1 - 0.005) within 1e-4", word_low > n * 0.995 - 1.0e-4 && word_low < n * 0.995 + 1.0e-4,
              $sformatf("lowest %.6f, expected %.6f", word_low, n * 0.995));

        mean_n = 0.0;
        mean_ideal = 0.0;
        segment_worst = 0.0;
        for (int s = 0; s < SEGMENTS; s++) begin
            mean_n += segment_n[s];
            mean_ideal += segment_ideal[s];
            segment_n[s] /= PERIODS * 2 * HALF / SEGMENTS;
            segment_ideal[s] /= PERIODS * 2 * HALF / SEGMENTS;
            gap = segment_n[s] - segment_ideal[s];
            if (gap < 0.0) gap = -gap;
            if (gap > segment_worst) segment_worst = gap;
        end
        mean_n /= PERIODS * 2 * HALF;
        mean_ideal /= PERIODS * 2 * HALF;
        $display("  mean ratio %.6f, N(1 - 0.0025) %.6f, worst eighth-period gap %.5f", mean_n, n * 0.9975,
                 segment_worst);
        $display("  eighths: %.4f %.4f %.4f %.4f %.4f %.4f %.4f %.4f", segment_n[0], segment_n[1], segment_n[2],
                 segment_n[3], segment_n[4], segment_n[5], segment_n[6], segment_n[7]);
        check("mean ratio of each eighth follows N(1 - 0.005 tri) within 0.005", segment_worst < 0.005,
              $sformatf("gap %.5f", segment_worst));
        check("mean ratio over the periods N(1 - 0.0025) within 5e-4",
              mean_n - n * 0.9975 < 5.0e-4 && n * 0.9975 - mean_n < 5.0e-4, $sformatf("mean %.6f", mean_n));
        check("modulus within 16..31", n_low >= 16 && n_high <= 31, $sformatf("%0d..%0d", n_low, n_high));
    endtask

    initial begin
        int  cycles;
        real lowest;
        real expected_low;
        logic [15:0] old_step;

        $display("case reset");
        #1 rst_n = 1'b0;
        #1 check("word 0 in reset", profile_word === '0, "unknown or nonzero");
        #20 rst_n = 1'b1;

        run_case(20.0);
        run_case(20.05);
        run_case(27.05);

        // Disable at the bottom and expect the triangle to finish at the top
        $display("case stop at the top");
        enable = 1'b0;
        cycles = 0;
        while (profile_word != word && cycles < 3 * HALF) begin
            @(posedge clk_div);
            #1 cycles++;
        end
        repeat (100) @(posedge clk_div);
        #1 check("word back at N and held", profile_word == word, $sformatf("%.6f", real'(profile_word) / ONE));

        // Change the depth near the bottom and expect the old step until the top
        $display("case depth change taken at the top");
        enable = 1'b1;
        repeat (HALF - 10) @(posedge clk_div);
        old_step = step;
        step = step_for(word, 2 * DEPTH, HALF);
        lowest = 99.0;
        repeat (HALF) begin
            @(posedge clk_div);
            #1 if (real'(profile_word) / ONE < lowest) lowest = real'(profile_word) / ONE;
        end
        expected_low = real'((longint'(word) * 16 - longint'(old_step) * HALF) >> 4) / ONE;
        check("triangle under way keeps the old depth", lowest < expected_low + 1.0e-7 && lowest > expected_low - 1.0e-7,
              $sformatf("lowest %.6f, expected %.6f", lowest, expected_low));
        lowest = 99.0;
        repeat (2 * HALF) begin
            @(posedge clk_div);
            #1 if (real'(profile_word) / ONE < lowest) lowest = real'(profile_word) / ONE;
        end
        expected_low = real'((longint'(word) * 16 - longint'(step) * HALF) >> 4) / ONE;
        check("next triangle takes the new depth", lowest < expected_low + 1.0e-7 && lowest > expected_low - 1.0e-7,
              $sformatf("lowest %.6f, expected %.6f", lowest, expected_low));

        $display("case clear in mid-ramp");
        repeat (HALF / 2) @(posedge clk_div);
        clear = 1'b1;
        @(posedge clk_div);
        @(posedge clk_div);
        #1 check("word returns to N at once", profile_word == word, $sformatf("%.6f", real'(profile_word) / ONE));

        finish_test();
    end

endmodule
