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
    input  logic signed [6:0]  x,
    input  logic signed [9:0]  e,
    input  logic               calc,       // num3 and den3 are valid three cycles later
    output logic [5:0]         n,
    output logic signed [61:0] num3,
    output logic signed [57:0] den3
);
    logic signed [13:0] sk, sx;
    logic signed [16:0] se;
    logic signed [19:0] skk, sxx, skx;
    logic signed [23:0] ske, sxe;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n <= '0; sk <= '0; sx <= '0; se <= '0; skk <= '0; sxx <= '0; skx <= '0;
            ske <= '0; sxe <= '0;
        end else if (first) begin
            n   <= add ? 6'd1 : 6'd0;
            sk  <= add ? 14'(k) : '0;
            sx  <= add ? 14'(x) : '0;
            se  <= add ? 17'(e) : '0;
            skk <= add ? 20'(14'(k) * 14'(k)) : '0;
            sxx <= add ? 20'(14'(x) * 14'(x)) : '0;
            skx <= add ? 20'(14'(k) * 14'(x)) : '0;
            ske <= add ? 24'(17'(k) * 17'(e)) : '0;
            sxe <= add ? 24'(17'(x) * 17'(e)) : '0;
        end else if (clear) begin
            n <= '0; sk <= '0; sx <= '0; se <= '0; skk <= '0; sxx <= '0; skx <= '0;
            ske <= '0; sxe <= '0;
        end else if (add) begin
            n   <= n + 6'd1;
            sk  <= sk + 14'(k);
            sx  <= sx + 14'(x);
            se  <= se + 17'(e);
            skk <= skk + 20'(14'(k) * 14'(k));
            sxx <= sxx + 20'(14'(x) * 14'(x));
            skx <= skx + 20'(14'(k) * 14'(x));
            ske <= ske + 24'(17'(k) * 17'(e));
            sxe <= sxe + 24'(17'(x) * 17'(e));
        end
    end

    // Centred sums n·Sab - Sa·Sb, then their products, then the differences,
    // one register stage each so that no cycle holds more than one multiply.
    // With n <= 63 and |k|, |x| <= 24 the centred sums of k and x stay within
    // 23 bits and those with e within 27.
    logic signed [6:0]  nn;
    assign nn = $signed({1'b0, n});
    logic signed [23:0] ckk, cxx, ckx;
    logic signed [27:0] cke, cxe;
    logic signed [51:0] p_xe_kk, p_ke_kx;
    logic signed [47:0] p_xx_kk, p_kx_kx;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ckk <= '0; cxx <= '0; ckx <= '0; cke <= '0; cxe <= '0;
            p_xe_kk <= '0; p_ke_kx <= '0; p_xx_kk <= '0; p_kx_kx <= '0;
            num3 <= '0; den3 <= '0;
        end else begin
            if (calc) begin
                ckk <= 24'(28'(nn) * 28'(skk) - 28'(sk) * 28'(sk));
                cxx <= 24'(28'(nn) * 28'(sxx) - 28'(sx) * 28'(sx));
                ckx <= 24'(28'(nn) * 28'(skx) - 28'(sk) * 28'(sx));
                cke <= 28'(32'(nn) * 32'(ske) - 32'(sk) * 32'(se));
                cxe <= 28'(32'(nn) * 32'(sxe) - 32'(sx) * 32'(se));
            end
            p_xe_kk <= 52'(cxe) * 52'(ckk);
            p_ke_kx <= 52'(cke) * 52'(ckx);
            p_xx_kk <= 48'(cxx) * 48'(ckk);
            p_kx_kx <= 48'(ckx) * 48'(ckx);
            num3 <= 62'(p_xe_kk) - 62'(p_ke_kx);
            den3 <= 58'(p_xx_kk) - 58'(p_kx_kx);
        end
    end
endmodule
