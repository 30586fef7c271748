// Channel arithmetic: search target, profile step and pump trim

`timescale 1ns / 1ps

module thudra_channel_math (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [24:0] word,
    input  logic        mode,
    input  logic        spread_on,
    input  logic [9:0]  depth,
    input  logic [15:0] half_period,
    input  logic [4:0]  base_low,
    input  logic [4:0]  base_high,
    output logic        busy,
    output logic [24:0] target,
    output logic [15:0] step,
    output logic [4:0]  pump_code,

    // Profile settings, published with the step made from them
    output logic [24:0] spread_word,
    output logic [15:0] spread_half_period,
    output logic        spread_enable
);

    // 2 N0^2 in units of 2^-16, with N0 = 20.0 (low mode) and 27.2 (high mode)
    localparam logic [26:0] SCALE_LOW = 27'd52428800;
    localparam logic [26:0] SCALE_HIGH = 27'd96972308;
    localparam logic [4:0]  CODE_MIN = 5'd8;
    localparam logic [4:0]  CODE_MAX = 5'd31;

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] PEAK = 3'd1;
    localparam logic [2:0] SQUARE = 3'd2;
    localparam logic [2:0] NUMERATOR = 3'd3;
    localparam logic [2:0] QUOTIENT = 3'd4;
    localparam logic [2:0] STEP = 3'd5;
    localparam logic [2:0] FINISH = 3'd6;

    logic [2:0]  phase;
    logic [4:0]  iteration;
    logic [24:0] word_q;
    logic        mode_q;
    logic        spread_q;
    logic [15:0] half_q;
    logic [4:0]  base_q;

    logic [19:0] peak;
    logic [24:0] target_next;
    logic [25:0] square;
    logic [6:0]  quotient;
    logic [15:0] step_next;

    // Shift-add multiplier, one multiplier bit a cycle from the LSB
    logic [26:0] multiplicand;
    logic [26:0] product_high;
    logic [12:0] product_low;
    logic [27:0] partial;

    assign partial = {1'b0, product_high} + (product_low[0] ? {1'b0, multiplicand} : 28'd0);

    // Restoring divider, one quotient bit a cycle from the MSB
    logic [25:0] divisor;
    logic [25:0] remainder;
    logic [31:0] shifter;
    logic [26:0] trial;
    logic        fits;

    assign trial = {remainder, shifter[31]};
    assign fits = trial >= {1'b0, divisor};

    // Round N to 5.8 for the trim
    logic [12:0] n_rounded;
    assign n_rounded = 13'((word_q + 25'd2048) >> 12);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            iteration    <= '0;
            word_q       <= '0;
            mode_q       <= 1'b0;
            spread_q     <= 1'b0;
            half_q       <= '0;
            base_q       <= '0;
            peak         <= '0;
            target_next  <= '0;
            square       <= '0;
            quotient     <= '0;
            step_next    <= '0;
            multiplicand <= '0;
            product_high <= '0;
            product_low  <= '0;
            divisor      <= '0;
            remainder    <= '0;
            shifter      <= '0;
            target       <= '0;
            step         <= '0;
            pump_code    <= '0;
            spread_word        <= '0;
            spread_half_period <= '0;
            spread_enable      <= 1'b0;
        end else begin
            case (phase)
                // Take a copy of the inputs and start with the spread's peak, N x depth
                IDLE: begin
                    if (start) begin
                        word_q       <= word;
                        mode_q       <= mode;
                        spread_q     <= spread_on;
                        half_q       <= half_period;
                        base_q       <= mode ? base_high : base_low;
                        multiplicand <= 27'(word);
                        product_high <= '0;
                        product_low  <= 13'(depth);
                        iteration    <= 5'd9;
                        phase        <= PEAK;
                    end
                end

                PEAK, SQUARE, NUMERATOR: begin
                    product_high <= partial[27:1];
                    product_low  <= {partial[0], product_low[12:1]};
                    iteration    <= iteration - 1'b1;
                    if (iteration == 0) begin
                        multiplicand <= '0;
                        product_high <= '0;
                        if (phase == PEAK) begin
                            // depth is in units of 2^-16, so the peak is the product over 2^16
                            peak         <= partial[26:7];
                            target_next  <= spread_q ? word_q - 25'(partial[26:8]) : word_q;
                            multiplicand <= 27'(n_rounded);
                            product_low  <= n_rounded;
                            iteration    <= 5'd12;
                            phase        <= SQUARE;
                        end else if (phase == SQUARE) begin
                            square       <= {partial[13:0], product_low[12:1]};
                            multiplicand <= mode_q ? SCALE_HIGH : SCALE_LOW;
                            product_low  <= 13'(base_q);
                            iteration    <= 5'd4;
                            phase        <= NUMERATOR;
                        end else begin
                            divisor   <= square;
                            remainder <= '0;
                            shifter   <= {partial[27:0], product_low[12:9]};
                            iteration <= 5'd31;
                            phase     <= QUOTIENT;
                        end
                    end
                end

                QUOTIENT, STEP: begin
                    remainder <= fits ? 26'(trial - {1'b0, divisor}) : 26'(trial);
                    shifter   <= {shifter[30:0], fits};
                    iteration <= iteration - 1'b1;
                    if (iteration == 0) begin
                        if (phase == QUOTIENT) begin
                            // q = floor(2 base N0^2 / N^2), so (q + 1) / 2 is the rounded code
                            quotient  <= (shifter[30:6] != 0) ? 7'h7F : {shifter[5:0], fits};
                            divisor   <= 26'(half_q);
                            remainder <= '0;
                            shifter   <= {8'd0, peak, 4'd0};
                            iteration <= 5'd31;
                            phase     <= STEP;
                        end else begin
                            step_next <= (shifter[30:15] != 0) ? 16'hFFFF : {shifter[14:0], fits};
                            phase     <= FINISH;
                        end
                    end
                end

                // Publish every result at once
                FINISH: begin
                    target             <= target_next;
                    step               <= step_next;
                    spread_word        <= word_q;
                    spread_half_period <= half_q;
                    spread_enable      <= spread_q;
                    if (quotient >= 7'd63)                       pump_code <= CODE_MAX;
                    else if (5'((quotient + 7'd1) >> 1) < CODE_MIN) pump_code <= CODE_MIN;
                    else                                          pump_code <= 5'((quotient + 7'd1) >> 1);
                    phase <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

    assign busy = phase != IDLE;

endmodule
