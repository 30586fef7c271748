// Triangle spread profile

`timescale 1ns / 1ps

module thudra_spread_profile (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    input  logic [24:0] word,
    input  logic [15:0] step,
    input  logic [15:0] half_period,
    output logic [24:0] profile_word
);

    // The whole word N_int.F, with 4 more fraction bits, steps down by step for half_period
    // cycles and back up by the same amount, so the triangle returns exactly to N and F alone
    // never wraps. The accumulator is split at bit 16 and its upper part takes the carry one
    // cycle later, which keeps every adder 16 bits long. The output pairs the upper part with the
    // previous lower part, so it is the exact sum one cycle late.
    logic [15:0] low;
    logic [11:0] low_last;
    logic [12:0] high;
    logic [1:0]  pending;
    logic [15:0] step_q;
    logic [15:0] half_last;
    logic [15:0] count;
    logic        rising;
    logic        running;

    logic [16:0] sum;
    assign sum = rising ? {1'b0, low} + {1'b0, step_q} : {1'b0, low} - {1'b0, step_q};

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            low       <= '0;
            low_last  <= '0;
            high      <= '0;
            pending   <= '0;
            step_q    <= '0;
            half_last <= '0;
            count     <= '0;
            rising    <= 1'b0;
            running   <= 1'b0;
        end else if (clear || !running) begin
            // Sit at the top with the latest settings
            low       <= {word[11:0], 4'd0};
            low_last  <= word[11:0];
            high      <= word[24:12];
            pending   <= '0;
            step_q    <= step;
            half_last <= half_period - 1'b1;
            count     <= '0;
            rising    <= 1'b0;
            running   <= enable && !clear;
        end else begin
            // Step the lower part and pass its carry or borrow up a cycle later
            low      <= sum[15:0];
            pending  <= sum[16] ? (rising ? 2'b01 : 2'b11) : 2'b00;
            high     <= high + {{11{pending[1]}}, pending};
            low_last <= low[15:4];

            // Turn at each end, taking new settings or stopping only at the top
            if (count == half_last) begin
                count  <= '0;
                rising <= !rising;
                if (rising) begin
                    step_q    <= step;
                    half_last <= half_period - 1'b1;
                    running   <= enable;
                end
            end else begin
                count <= count + 1'b1;
            end
        end
    end

    assign profile_word = {high, low_last};

endmodule
