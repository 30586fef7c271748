// MASH 1-1-1 testbench

`timescale 1ns / 1ps

module tb_mash111;

    localparam int          FRACTION_BITS = 20;
    localparam int          RESIDUE_FRACTION = 6;
    localparam logic [22:0] SEED = 23'h5A3C1F;
    localparam logic [22:0] OTHER_SEED = 23'h0F1E2D;

    // Latency from the word at an edge to P, and the first edge after release that shows it
    localparam int LATENCY = 5;
    localparam int FIRST_VALID = 3 + LATENCY;
    localparam int CYCLES = 4096;

    localparam real ONE = 2.0 ** FRACTION_BITS;
    localparam real RESIDUE_LSB = 2.0 ** (-RESIDUE_FRACTION);

    // The dither adds half an LSB a cycle on average, so the residue drifts from the
    // plain sum of (N - word) by that much. The margin covers the LFSR's short-term imbalance.
    localparam real DITHER_DRIFT = 0.5 / ONE;
    localparam real RESIDUE_TOLERANCE = RESIDUE_LSB / 2.0 + 2.0 ** (-11);

    logic                               clk_div = 1'b0;
    logic                               rst_n = 1'b0;
    logic [FRACTION_BITS+4:0]           word = '0;
    logic [3:0]                         p, p_other;
    logic signed [RESIDUE_FRACTION+2:0] residue, residue_other;

    int random_state;

    logic [FRACTION_BITS+4:0] history [CYCLES + FIRST_VALID + 8];
    logic [3:0]               sequence_first [CYCLES];
    logic [3:0]               sequence_now [CYCLES];
    logic [3:0]               sequence_other [CYCLES];

    always #2 clk_div = ~clk_div;

    mash111 #(.SEED(SEED)) dut (
        .clk_div(clk_div), .rst_n(rst_n), .word(word), .p(p), .residue(residue)
    );

    mash111 #(.SEED(OTHER_SEED)) dut_other (
        .clk_div(clk_div), .rst_n(rst_n), .word(word), .p(p_other), .residue(residue_other)
    );

    function automatic logic [FRACTION_BITS+4:0] to_word(input int integer_part, input real fraction);
        return {5'(integer_part), FRACTION_BITS'($rtoi(fraction * ONE + 0.5))};
    endfunction

    function automatic real word_value(input logic [FRACTION_BITS+4:0] value);
        return real'(value[FRACTION_BITS+4:FRACTION_BITS]) + real'(value[FRACTION_BITS-1:0]) / ONE;
    endfunction

    `include "testbench.svh"

    function automatic logic [FRACTION_BITS+4:0] next_random_word();
        int integer_part;
        int fraction;
        integer_part = 19 + ($unsigned($random(random_state)) % 9);
        fraction = $unsigned($random(random_state)) % (1 << FRACTION_BITS);
        return {5'(integer_part), FRACTION_BITS'(fraction)};
    endfunction

    // Run one case from reset and check every property on CYCLES valid outputs
    task automatic run_case(input string name, input logic [FRACTION_BITS+4:0] fixed_word,
                            input bit changing, output real mean_n, output real mean_word);
        int   y_low, y_high, n_low, n_high;
        int   unknown_count, fill_errors, residue_errors, bound_errors;
        real  sum_n, sum_word, reference, worst_gap, gap;
        int   index;

        $display("case %s", name);
        random_state = 7;
        y_low = 99; y_high = -99; n_low = 99; n_high = -99;
        unknown_count = 0; fill_errors = 0; residue_errors = 0; bound_errors = 0;
        sum_n = 0.0; sum_word = 0.0; reference = 0.0; worst_gap = 0.0;

        // Hold reset for a few cycles
        rst_n = 1'b0;
        word = fixed_word;
        repeat (3) @(negedge clk_div);
        #1 rst_n = 1'b1;

        // Drive one word an edge and sample after each edge
        for (int edge_index = 1; edge_index < CYCLES + FIRST_VALID; edge_index++) begin
            word = changing ? next_random_word() : fixed_word;
            history[edge_index] = word;
            @(posedge clk_div);
            #1;

            if (edge_index >= 4 && ($isunknown(p) || $isunknown(residue)))
                unknown_count++;

            if (edge_index < FIRST_VALID) begin
                if (p !== 4'd0 || residue !== '0) fill_errors++;
            end else begin
                int n, y;
                logic [FRACTION_BITS+4:0] source;
                source = history[edge_index - LATENCY];
                n = int'(p) + 16;
                y = n - int'(source[FRACTION_BITS+4:FRACTION_BITS]);
                if (y < y_low) y_low = y;
                if (y > y_high) y_high = y;
                if (n < n_low) n_low = n;
                if (n > n_high) n_high = n;
                sum_n += n;
                sum_word += word_value(source);

                reference += real'(n) - word_value(source) - DITHER_DRIFT;
                gap = real'(residue) * RESIDUE_LSB - reference;
                if (gap < 0.0) gap = -gap;
                if (gap > worst_gap) worst_gap = gap;
                if (gap > RESIDUE_TOLERANCE) residue_errors++;
                if (residue > $signed(10'(2 << RESIDUE_FRACTION)) || residue < -$signed(10'(2 << RESIDUE_FRACTION)))
                    bound_errors++;

                index = edge_index - FIRST_VALID;
                sequence_now[index] = p;
                sequence_other[index] = p_other;
            end
        end

        mean_n = sum_n / CYCLES;
        mean_word = sum_word / CYCLES;

        check("no unknown output from the 4th edge", unknown_count == 0, $sformatf("%0d cycles", unknown_count));
        check("P is 0 while the pipeline fills", fill_errors == 0, $sformatf("%0d cycles", fill_errors));
        check("y within -3..+4", y_low >= -3 && y_high <= 4, $sformatf("y %0d..%0d", y_low, y_high));
        check("N within 16..31", n_low >= 16 && n_high <= 31, $sformatf("N %0d..%0d", n_low, n_high));
        check("mean N within 1e-3 of the word", (mean_n - mean_word) < 1.0e-3 && (mean_word - mean_n) < 1.0e-3,
              $sformatf("mean N %.6f, word %.6f", mean_n, mean_word));
        check("residue within 2 periods", bound_errors == 0, $sformatf("%0d cycles", bound_errors));
        check("residue tracks the sum of N - word", residue_errors == 0,
              $sformatf("%0d cycles, worst gap %.5f", residue_errors, worst_gap));
        $display("  y %0d..%0d, N %0d..%0d, mean N %.6f, mean word %.6f, worst residue gap %.5f",
                 y_low, y_high, n_low, n_high, mean_n, mean_word, worst_gap);
    endtask

    task automatic check_mean(input string name, input real mean_n, input real expected);
        check(name, (mean_n - expected) < 1.0e-3 && (expected - mean_n) < 1.0e-3,
              $sformatf("mean N %.6f, expected %.6f", mean_n, expected));
    endtask

    initial begin
        real mean_n, mean_word;
        int  differences;

        // Check fixed words against their decimal values
        run_case("N = 27.2", to_word(27, 0.2), 1'b0, mean_n, mean_word);
        check_mean("mean N is 27.2", mean_n, 27.2);
        for (int i = 0; i < CYCLES; i++) sequence_first[i] = sequence_now[i];

        differences = 0;
        for (int i = 0; i < CYCLES; i++)
            if (sequence_other[i] !== sequence_now[i]) differences++;
        check("another seed gives another sequence", differences > 0, "sequences are equal");

        run_case("N = 19.7", to_word(19, 0.7), 1'b0, mean_n, mean_word);
        check_mean("mean N is 19.7", mean_n, 19.7);

        run_case("N = 20.0", to_word(20, 0.0), 1'b0, mean_n, mean_word);
        check_mean("mean N is 20.0", mean_n, 20.0);

        run_case("word changing every cycle", '0, 1'b1, mean_n, mean_word);

        // Repeat the first case from reset
        run_case("N = 27.2 again", to_word(27, 0.2), 1'b0, mean_n, mean_word);
        differences = 0;
        for (int i = 0; i < CYCLES; i++)
            if (sequence_first[i] !== sequence_now[i]) differences++;
        check("same seed gives the same sequence", differences == 0, $sformatf("%0d cycles differ", differences));

        finish_test();
    end

endmodule
