// leeway_slope: least-squares slope of samples e against their cycle index k,
// num / (n·Σk² - (Σk)²) with num = n·Σke - Σk·Σe; the caller divides.
`timescale 1ps/1ps
module leeway_slope (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               add,
    input  logic signed [6:0]  k,
    input  logic signed [9:0]  e,
    output logic [5:0]         n,
    output logic signed [31:0] num
);
    logic signed [13:0] sk;
    logic signed [16:0] se;
    logic signed [19:0] skk;
    logic signed [23:0] ske;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n <= '0; sk <= '0; se <= '0; skk <= '0; ske <= '0;
        end else if (clear) begin
            n <= '0; sk <= '0; se <= '0; skk <= '0; ske <= '0;
        end else if (add) begin
            n   <= n + 6'd1;
            sk  <= sk + 14'(k);
            se  <= se + 17'(e);
            skk <= skk + 20'(14'(k) * 14'(k));
            ske <= ske + 24'(17'(k) * 17'(e));
        end
    end

    assign num = 32'($signed({1'b0, n})) * 32'(ske) - 32'(sk) * 32'(se);
endmodule
