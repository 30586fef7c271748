// Toggle handshake for a multi-bit value

`timescale 1ns / 1ps

module thudra_handshake #(
    parameter int               WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data,
    output logic             dst_valid
);

    // The source captures its value, flips the request and holds the captured value until the
    // acknowledge comes back, so the destination only ever reads a settled bus. It then sends
    // again, so the destination follows the source a few cycles behind.
    logic [WIDTH-1:0] held;
    logic             request;
    logic             acknowledge;
    logic             acknowledge_sync;
    logic             request_sync;
    logic             request_seen;

    // Send from the source domain
    always_ff @(posedge src_clk or negedge src_rst_n) begin
        if (!src_rst_n) begin
            held    <= RESET_VALUE;
            request <= 1'b0;
        end else if (acknowledge_sync == request) begin
            held    <= src_data;
            request <= ~request;
        end
    end

    thudra_sync acknowledge_synchroniser (
        .clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_sync)
    );

    // Take the value in the destination domain
    thudra_sync request_synchroniser (
        .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_sync)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n) begin
        if (!dst_rst_n) begin
            request_seen <= 1'b0;
            acknowledge  <= 1'b0;
            dst_data     <= RESET_VALUE;
            dst_valid    <= 1'b0;
        end else begin
            request_seen <= request_sync;
            if (request_sync != request_seen) begin
                dst_data    <= held;
                dst_valid   <= 1'b1;
                acknowledge <= request_sync;
            end
        end
    end

endmodule
