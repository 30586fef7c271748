// Divider cycle counter over a reference window

`timescale 1ns / 1ps

module thudra_cycle_counter #(
    parameter int WINDOW_BITS = 10,
    parameter int COUNT_BITS = 12,
    parameter int TIMEOUT_CYCLES = 32
) (
    input  logic                   clk_ref,
    input  logic                   rst_ref_n,
    input  logic                   clk_div,
    input  logic                   rst_div_n,
    input  logic                   start,
    input  logic                   abort,
    input  logic [WINDOW_BITS-1:0] window,
    output logic                   busy,
    output logic                   done,
    output logic [COUNT_BITS-1:0]  count,
    output logic                   stalled
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] GATE = 2'd1;
    localparam logic [1:0] COLLECT = 2'd2;

    // The gate is a level held for the window in reference cycles and crosses to clk_div
    // through two flops. The divider side counts its edges while the synchronised gate is
    // high, so the count is exact to one clk_div cycle. The held flag returns through two
    // flops, and the count register does not change while it is high, so the reference side
    // reads a settled bus.
    logic [1:0]             state;
    logic [WINDOW_BITS-1:0] remaining;
    logic [4:0]             wait_cycles;
    logic                   gate;
    logic                   held_ref;
    logic                   cleared_seen;
    logic                   aborted;

    logic                   gate_div;
    logic                   gate_div_last;
    logic                   held;
    logic [COUNT_BITS-1:0]  count_div;

    // Run the window on the reference side
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state        <= IDLE;
            remaining    <= '0;
            wait_cycles  <= '0;
            gate         <= 1'b0;
            cleared_seen <= 1'b0;
            aborted      <= 1'b0;
            done         <= 1'b0;
            count        <= '0;
            stalled      <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        state        <= GATE;
                        remaining    <= window;
                        gate         <= 1'b1;
                        cleared_seen <= 1'b0;
                        aborted      <= 1'b0;
                    end
                end
                GATE: begin
                    if (!held_ref) cleared_seen <= 1'b1;
                    if (abort) aborted <= 1'b1;
                    if (remaining <= 1 || abort) begin
                        state       <= COLLECT;
                        gate        <= 1'b0;
                        wait_cycles <= '0;
                    end else begin
                        remaining <= remaining - 1'b1;
                    end
                end
                // Close the window, or an aborted one without a result, once the divider side holds
                COLLECT: begin
                    if (!held_ref) cleared_seen <= 1'b1;
                    if (abort) aborted <= 1'b1;
                    wait_cycles <= wait_cycles + 1'b1;
                    if (held_ref && cleared_seen) begin
                        state <= IDLE;
                        if (!aborted && !abort) begin
                            done    <= 1'b1;
                            count   <= count_div;
                            stalled <= 1'b0;
                        end
                    end else if (wait_cycles == 5'(TIMEOUT_CYCLES - 1)) begin
                        // Report a stopped divider as no count at all
                        state <= IDLE;
                        if (!aborted && !abort) begin
                            done    <= 1'b1;
                            count   <= '0;
                            stalled <= 1'b1;
                        end
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    assign busy = state != IDLE;

    thudra_sync held_synchroniser (.clk(clk_ref), .rst_n(rst_ref_n), .d(held), .q(held_ref));

    // Count on the divider side
    thudra_sync gate_synchroniser (.clk(clk_div), .rst_n(rst_div_n), .d(gate), .q(gate_div));

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            gate_div_last <= 1'b0;
            held          <= 1'b0;
            count_div     <= '0;
        end else begin
            gate_div_last <= gate_div;
            if (gate_div && !gate_div_last) begin
                count_div <= COUNT_BITS'(1);
                held      <= 1'b0;
            end else if (gate_div) begin
                if (count_div != '1) count_div <= count_div + 1'b1;
            end else if (gate_div_last) begin
                held <= 1'b1;
            end
        end
    end

endmodule
