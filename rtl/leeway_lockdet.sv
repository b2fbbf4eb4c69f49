// leeway_lockdet: lock after |e| <= 1.5 for 16 REF cycles in a row; loss of lock,
// outside the masks, after 4 saturated samples or 64 cycles with FINE within 8
// of a rail while AIF and CAP are at their rails on the same side. A loss is
// never final: lock is claimed again by the same criterion, which counts a
// recovery.
`timescale 1ps/1ps
module leeway_lockdet #(
    parameter int LOCK_CYCLES = 16,
    parameter int SAT_CYCLES  = 4,
    parameter int RAIL_MARGIN = 8,
    parameter int RAIL_CYCLES = 64
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,       // a (re)start of the loop
    input  logic              active,      // the loop is running
    input  logic              mask,        // acquisition or calibration: no loss of lock
    input  logic signed [9:0] e16,
    input  logic              sat,
    input  logic [7:0]        fine,
    input  logic              codes_top,   // AIF and CAP at their highest frequency
    input  logic              codes_bottom,
    output logic              lock,
    output logic              lol,         // lost, until lock is claimed again
    output logic              loss,        // one cycle: the loss criterion met
    output logic [7:0]        losses,      // losses of a claimed lock, saturating
    output logic [7:0]        recoveries   // locks claimed again after a loss, saturating
);
    logic [6:0] n_in, n_sat, n_rail;
    logic       near_rail, in_band;
    assign in_band   = (e16 >= -10'sd24) && (e16 <= 10'sd24);
    assign near_rail = (fine < 8'(RAIL_MARGIN) && codes_bottom)
                    || (fine > 8'(255 - RAIL_MARGIN) && codes_top);
    assign loss      = active && !clear && (n_sat >= 7'(SAT_CYCLES) || n_rail >= 7'(RAIL_CYCLES));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_in <= '0; n_sat <= '0; n_rail <= '0; lock <= 1'b0; lol <= 1'b0;
            losses <= '0; recoveries <= '0;
        end else if (clear || !active) begin
            n_in <= '0; n_sat <= '0; n_rail <= '0; lock <= 1'b0;
        end else begin
            n_in   <= in_band ? ((n_in < 7'(LOCK_CYCLES)) ? n_in + 7'd1 : n_in) : '0;
            n_sat  <= (sat && !mask) ? ((n_sat < 7'(SAT_CYCLES)) ? n_sat + 7'd1 : n_sat) : '0;
            n_rail <= (near_rail && !mask) ? ((n_rail < 7'(RAIL_CYCLES)) ? n_rail + 7'd1 : n_rail) : '0;
            if (loss) begin
                n_sat <= '0; n_rail <= '0; n_in <= '0;
                lol  <= 1'b1;
                lock <= 1'b0;
                if (lock && losses != 8'hFF) losses <= losses + 8'd1;
            end else if (n_in >= 7'(LOCK_CYCLES) && !lock) begin
                lock <= 1'b1;
                lol  <= 1'b0;
                if (lol && recoveries != 8'hFF) recoveries <= recoveries + 8'd1;
            end
        end
    end
endmodule
