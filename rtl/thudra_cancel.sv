// Residue cancellation DAC code and gain adaptation

`timescale 1ns / 1ps

module thudra_cancel #(
    parameter int RESIDUE_FRACTION = 9
) (
    input  logic              clk_div,
    input  logic              rst_n,
    input  logic              run,
    input  logic              adapt,
    input  logic              hold,
    input  logic signed [RESIDUE_FRACTION+2:0] residue,
    input  logic [12:0]       gain_start,
    input  logic [2:0]        adapt_step,
    input  logic              charge_up,
    output logic [11:0]       res,
    output logic [12:0]       gain
);

    // The product of residue and gain (DAC units per oscillator period, 8 fraction bits) is
    // limited to 62 units so that the error feedback never needs the 63rd code.
    localparam int                 SHIFT = RESIDUE_FRACTION + 8;
    localparam int                 WIDTH = RESIDUE_FRACTION + 17;
    localparam logic signed [WIDTH-1:0] PRODUCT_LIMIT = WIDTH'(62) <<< SHIFT;
    localparam logic signed [WIDTH-1:0] HALF_UNIT = WIDTH'(1) <<< (SHIFT - 1);
    localparam logic [12:0]        GAIN_MAX = 13'h1FFF;

    logic signed [WIDTH-1:0] product;
    logic signed [WIDTH-1:0] product_limited;
    logic signed [WIDTH-1:0] value;
    logic signed [WIDTH-1:0] rounded;
    logic signed [SHIFT:0]   carried;
    logic [11:0]        code_next;

    // Scale and round with first-order error feedback
    // The path from residue to code_next is a two-cycle path at the 4 ns clk_div budget. It
    // only runs after the band search, while the divider output stays near 125 MHz.
    assign product = residue * $signed({1'b0, gain});
    assign product_limited = product > PRODUCT_LIMIT ? PRODUCT_LIMIT
                           : product < -PRODUCT_LIMIT ? -PRODUCT_LIMIT : product;
    assign value = product_limited + WIDTH'(carried);
    assign rounded = (value + HALF_UNIT) >>> SHIFT;

    // Split the code into the DAC's source (res[5:0]) and sink (res[11:6]) units
    // Both carry about 31 units in every window and differ by the code, so a source stronger than
    // the sink adds a fixed charge rather than one that follows |residue|. A positive residue
    // (a late divider edge, an up pulse) needs the sink to take charge away.
    logic signed [WIDTH-1:0] source_units;
    logic signed [WIDTH-1:0] sink_units;
    logic [11:0]             code_rounded;

    assign source_units = WIDTH'(31) - (rounded >>> 1);
    assign sink_units = WIDTH'(31) + ((rounded + WIDTH'(1)) >>> 1);
    assign code_rounded = {6'(sink_units), 6'(source_units)};

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            carried   <= '0;
            code_next <= '0;
        end else if (!run || hold) begin
            carried   <= '0;
            code_next <= '0;
        end else begin
            carried   <= (SHIFT+1)'(value - (rounded <<< SHIFT));
            code_next <= code_rounded;
        end
    end

    // Launch on the falling edge
    // The residue shown after rising edge k belongs to the divider edge k + 2. Launching it on
    // the falling edge between k + 1 and k + 2 holds it from before that edge's window until
    // the next falling edge.
    always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) res <= '0;
        else        res <= code_next;
    end

    // While the cancellation is off both halves are 0, which is code 0 as well

    // Align the comparator with the code it judged
    // The comparator decides after each window and holds until the next one closes, so the
    // decision for the window at edge m is in charge_sync from edge m + 2. The launched code is
    // sampled at edge m and delayed to meet it at edge m + 3.
    logic       charge_meta;
    logic       charge_sync;
    logic [1:0] judged [3];

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            charge_meta <= 1'b0;
            charge_sync <= 1'b0;
            for (int i = 0; i < 3; i++) judged[i] <= '0;
        end else begin
            charge_meta <= charge_up;
            charge_sync <= charge_meta;
            judged[0]   <= {res[5:0] != res[11:6], res[11:6] > res[5:0]};
            judged[1]   <= judged[0];
            judged[2]   <= judged[1];
        end
    end

    // Adapt the gain by sign-LMS on the net charge left after the window
    // Under-cancellation leaves charge of the residue's own sign, so agreement raises the gain.
    logic [13:0] gain_raised;
    logic [13:0] gain_lowered;
    logic [12:0] increment;

    assign increment = 13'd1 << adapt_step;
    assign gain_raised = {1'b0, gain} + {1'b0, increment};
    assign gain_lowered = {1'b0, gain} - {1'b0, increment};

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            gain <= '0;
        end else if (!run) begin
            gain <= gain_start;
        end else if (adapt && !hold && judged[2][1]) begin
            if (charge_sync == judged[2][0]) gain <= gain_raised[13] ? GAIN_MAX : gain_raised[12:0];
            else                             gain <= gain_lowered[13] ? '0 : gain_lowered[12:0];
        end
    end

endmodule
