// Lock detector

`timescale 1ns / 1ps

module thudra_lock_detect #(
    parameter int WINDOW = 256,
    parameter int GOOD_WINDOWS = 2
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        phase_error,
    output logic        count_start,
    output logic [9:0]  count_window,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic [11:0] count,
    input  logic        count_stalled,
    output logic        lock
);

    logic       phase_error_ref;
    logic       waiting;
    logic       flag_seen;
    logic [1:0] good_windows;
    logic       count_good;

    // Synchronise the flag, which the detector holds for at least one reference cycle
    thudra_sync phase_error_synchroniser (
        .clk(clk_ref), .rst_n(rst_n), .d(phase_error), .q(phase_error_ref)
    );

    assign count_window = 10'(WINDOW);
    assign count_good = !count_stalled && count >= 12'(WINDOW - 1) && count <= 12'(WINDOW + 1);

    // Judge back-to-back windows
    // The flag is watched from the request to the result, which covers the divider-side gate
    // and its synchroniser delay.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            count_start  <= 1'b0;
            waiting      <= 1'b0;
            flag_seen    <= 1'b0;
            good_windows <= '0;
            lock         <= 1'b0;
        end else begin
            count_start <= 1'b0;
            if (!enable) begin
                waiting      <= 1'b0;
                flag_seen    <= 1'b0;
                good_windows <= '0;
                lock         <= 1'b0;
            end else if (!waiting) begin
                if (!count_busy && !count_start) begin
                    count_start <= 1'b1;
                    waiting     <= 1'b1;
                    flag_seen   <= phase_error_ref;
                end
            end else begin
                if (phase_error_ref) flag_seen <= 1'b1;
                if (count_done) begin
                    waiting <= 1'b0;
                    if (count_good && !flag_seen && !phase_error_ref) begin
                        if (good_windows != 2'(GOOD_WINDOWS)) good_windows <= good_windows + 1'b1;
                        if (good_windows >= 2'(GOOD_WINDOWS - 1)) lock <= 1'b1;
                    end else begin
                        good_windows <= '0;
                        lock         <= 1'b0;
                    end
                end
            end
        end
    end

endmodule
