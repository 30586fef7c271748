// Reference watchdog

`timescale 1ns / 1ps

module thudra_ref_watchdog #(
    parameter int LIMIT = 27
) (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic clk_div,
    input  logic rst_div_n,
    output logic lost,
    output logic lost_ref
);

    // LIMIT plus the synchroniser, the edge detector and the flag register sets the flag 30 to 32
    // clk_div cycles after the last reference edge, by where that edge falls in the toggle's
    // two-cycle period and whether it misses the first flop's setup time.
    logic       ref_half;
    logic       ref_toggle;
    logic       toggle_div;
    logic       toggle_last;
    logic       acknowledge_div;
    logic [5:0] quiet_cycles;

    // Toggle on every second reference edge
    // A toggle on every edge aliases in a locked loop. Sampled once a cycle by divider edges that
    // fall alternately just before and just after the reference edges, as the modulator leaves
    // them near an integer ratio, it reads the same value for as long as the pattern lasts.
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_half   <= 1'b0;
            ref_toggle <= 1'b0;
        end else begin
            ref_half <= ~ref_half;
            if (ref_half) ref_toggle <= ~ref_toggle;
        end
    end

    // Return the flag to the reference side, which acknowledges it by echoing it back
    thudra_sync lost_synchroniser (.clk(clk_ref), .rst_n(rst_ref_n), .d(lost), .q(lost_ref));

    // Watch the toggle on the divider side
    thudra_sync toggle_synchroniser (.clk(clk_div), .rst_n(rst_div_n), .d(ref_toggle), .q(toggle_div));
    thudra_sync acknowledge_synchroniser (
        .clk(clk_div), .rst_n(rst_div_n), .d(lost_ref), .q(acknowledge_div)
    );

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            toggle_last  <= 1'b0;
            quiet_cycles <= '0;
            lost         <= 1'b0;
        end else begin
            toggle_last <= toggle_div;
            if (toggle_div != toggle_last)        quiet_cycles <= '0;
            else if (quiet_cycles != 6'(LIMIT))   quiet_cycles <= quiet_cycles + 1'b1;

            // Clear only once the reference side has seen the flag, so it always restarts the settle step
            if (quiet_cycles == 6'(LIMIT) && toggle_div == toggle_last) lost <= 1'b1;
            else if (lost && acknowledge_div)                           lost <= 1'b0;
        end
    end

endmodule
