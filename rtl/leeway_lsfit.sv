// leeway_lsfit: least-squares sums of the TDC error e against a regressor x and
// the cycle index k. The fit e = e0 + b·k + c·x gives c = num3 / den3, with the
// drift b taken out.
`timescale 1ps/1ps
module leeway_lsfit (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               add,
    input  logic               first,      // add this sample to empty sums
    input  logic signed [6:0]  k,
    input  logic signed [7:0]  x,
    input  logic signed [9:0]  e,
    input  logic               calc,       // num3 and den3 are valid three cycles later
    output logic [6:0]         n,
    output logic signed [61:0] num3,
    output logic signed [57:0] den3
);
    logic signed [13:0] sk;
    logic signed [14:0] sx;
    logic signed [16:0] se;
    logic signed [19:0] skk;
    logic signed [21:0] sxx, skx;
    logic signed [23:0] ske;
    logic signed [24:0] sxe;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n <= '0; sk <= '0; sx <= '0; se <= '0; skk <= '0; sxx <= '0; skx <= '0;
            ske <= '0; sxe <= '0;
        end else if (first) begin
            n   <= add ? 7'd1 : 7'd0;
            sk  <= add ? 14'(k) : '0;
            sx  <= add ? 15'(x) : '0;
            se  <= add ? 17'(e) : '0;
            skk <= add ? 20'(15'(k) * 15'(k)) : '0;
            sxx <= add ? 22'(17'(x) * 17'(x)) : '0;
            skx <= add ? 22'(17'(k) * 17'(x)) : '0;
            ske <= add ? 24'(17'(k) * 17'(e)) : '0;
            sxe <= add ? 25'(19'(x) * 19'(e)) : '0;
        end else if (clear) begin
            n <= '0; sk <= '0; sx <= '0; se <= '0; skk <= '0; sxx <= '0; skx <= '0;
            ske <= '0; sxe <= '0;
        end else if (add) begin
            n   <= n + 7'd1;
            sk  <= sk + 14'(k);
            sx  <= sx + 15'(x);
            se  <= se + 17'(e);
            skk <= skk + 20'(15'(k) * 15'(k));
            sxx <= sxx + 22'(17'(x) * 17'(x));
            skx <= skx + 22'(17'(k) * 17'(x));
            ske <= ske + 24'(17'(k) * 17'(e));
            sxe <= sxe + 25'(19'(x) * 19'(e));
        end
    end

    // Centred sums n·Sab - Sa·Sb, then their products, then the differences,
    // one register stage each so that no cycle holds more than one multiply.
    // With n <= 127, |k| <= 64, |x| <= 127 and |e| <= 512 each centred sum is
    // at most n² times its two deviations: k and x within 30 bits, those with
    // e within 32, and each product of two within 58, so num3 and den3 keep
    // their widths.
    logic signed [7:0]  nn;
    assign nn = $signed({1'b0, n});
    logic signed [29:0] ckk, cxx, ckx;
    logic signed [31:0] cke, cxe;
    logic signed [61:0] p_xe_kk, p_ke_kx;
    logic signed [57:0] p_xx_kk, p_kx_kx;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ckk <= '0; cxx <= '0; ckx <= '0; cke <= '0; cxe <= '0;
            p_xe_kk <= '0; p_ke_kx <= '0; p_xx_kk <= '0; p_kx_kx <= '0;
            num3 <= '0; den3 <= '0;
        end else begin
            if (calc) begin
                ckk <= 30'(32'(nn) * 32'(skk) - 32'(sk) * 32'(sk));
                cxx <= 30'(32'(nn) * 32'(sxx) - 32'(sx) * 32'(sx));
                ckx <= 30'(32'(nn) * 32'(skx) - 32'(sk) * 32'(sx));
                cke <= 32'(34'(nn) * 34'(ske) - 34'(sk) * 34'(se));
                cxe <= 32'(34'(nn) * 34'(sxe) - 34'(sx) * 34'(se));
            end
            p_xe_kk <= 62'(cxe) * 62'(ckk);
            p_ke_kx <= 62'(cke) * 62'(ckx);
            p_xx_kk <= 58'(cxx) * 58'(ckk);
            p_kx_kx <= 58'(ckx) * 58'(ckx);
            num3 <= p_xe_kk - p_ke_kx;
            den3 <= p_xx_kk - p_kx_kx;
        end
    end
endmodule
