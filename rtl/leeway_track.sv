// Tracking keeps FINE near mid-code while the die temperature drifts. When I
// stays beyond 128 ± 48 for 128 REF cycles, we step AIF one code toward the
// centre and move I by the measured AIF step A in the same edge, so the DCO's
// frequency does not jump. At an AIF rail we trade one CAP code for n AIF
// codes instead, and I takes the trade's residual r = nA - C.
`timescale 1ps/1ps
module leeway_track (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic [15:0]        i_acc,     // I, 8.8
    input  logic [4:0]         cap,
    input  logic [2:0]         aif,
    input  logic [2:0]         n,
    input  logic [11:0]        a,         // Q4
    input  logic signed [13:0] r,         // Q4
    output logic               upd,
    output logic [4:0]         cap_o,
    output logic [2:0]         aif_o,
    output logic               i_move,
    output logic signed [19:0] i_delta
);
    localparam logic [15:0] I_HIGH = 16'd176 << 8;
    localparam logic [15:0] I_LOW  = 16'd80 << 8;
    localparam logic [7:0]  DWELL  = 8'd127;

    logic       high, low;
    logic [7:0] dwell;
    assign high = i_acc > I_HIGH;
    assign low  = i_acc < I_LOW;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dwell <= '0; upd <= 1'b0; cap_o <= '0; aif_o <= '0; i_move <= 1'b0; i_delta <= '0;
        end else begin
            upd <= 1'b0; i_move <= 1'b0;
            if (!enable || !(high || low) || upd) begin
                dwell <= '0;
            end else if (dwell != DWELL) begin
                dwell <= dwell + 8'd1;
            end else begin
                dwell <= '0;
                cap_o <= cap; aif_o <= aif;
                if (high && aif != 3'd7) begin
                    upd <= 1'b1; i_move <= 1'b1;
                    aif_o <= aif + 3'd1; i_delta <= -(20'($signed({1'b0, a})) <<< 4);
                end else if (high && cap != 5'd0 && aif >= n) begin
                    upd <= 1'b1; i_move <= 1'b1;
                    cap_o <= cap - 5'd1; aif_o <= aif - n; i_delta <= 20'(r) <<< 4;
                end else if (low && aif != 3'd0) begin
                    upd <= 1'b1; i_move <= 1'b1;
                    aif_o <= aif - 3'd1; i_delta <= 20'($signed({1'b0, a})) <<< 4;
                end else if (low && cap != 5'd31 && 4'(aif) + 4'(n) <= 4'd7) begin
                    upd <= 1'b1; i_move <= 1'b1;
                    cap_o <= cap + 5'd1; aif_o <= aif + n; i_delta <= -(20'(r) <<< 4);
                end
            end
        end
    end
endmodule
