// leeway_logic: the PLL's logic in the REF domain (architecture, Logic).
// Ports as the architecture lists them. This build holds the start sequence
// (leeway_seq), the TDC decode (leeway_tdc_decode), the PI filter with its
// acquisition schedule (leeway_filter), lock and loss-of-lock
// (leeway_lockdet) and the registers (leeway_regs). The 15-bit count, the
// three-step search and loop-gain tuning come with the next issue of the plan:
// until then j[7:0] is not read, AIC, CAP, AIF and GCB are presets, and
// search_fail and cal_done stay low.
//
// TDC timing (docs: block interfaces): the thermometer is sampled on the
// falling REF edge, and tdc_rst is high while REF is low (the TDC delays the
// clear by >= 200 ps, so the sample holds), low while REF is high.
`timescale 1ps/1ps
module leeway_logic #(
    parameter logic [1:0] P_AIC      = 2'd2,
    parameter logic [4:0] P_CAP      = 5'd16,
    parameter logic [2:0] P_AIF      = 3'd4,
    parameter logic [3:0] P_GCB      = 4'd0,
    parameter logic [7:0] P_FINE     = 8'd128,
    parameter logic [2:0] P_S        = 3'd0,
    parameter logic [7:0] P_PRE      = 8'd0,
    parameter logic       P_PSEL     = 1'b0,
    parameter logic [7:0] P_HOLD     = 8'd8,
    parameter logic [7:0] P_ACQ      = 8'd24,
    parameter logic [7:0] P_DCO_LEN  = 8'd16,
    parameter logic [7:0] P_BIAS_LEN = 8'd125,
    parameter logic [3:0] P_CTRL     = 4'b1111   // [0] search, [1] tuning, [2] tracking, [3] dither
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        standby,
    input  logic [31:0] tdc_q,
    input  logic [7:0]  j,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [1:0]  aic,
    output logic [4:0]  cap,
    output logic [2:0]  aif,
    output logic [3:0]  fb,
    output logic [14:0] fu,
    output logic [3:0]  gcb,
    output logic        en_dco,
    output logic        en_div,
    output logic        div_rst_n,
    output logic [7:0]  pre,
    output logic        psel,
    output logic        en_tdc,
    output logic        tdc_rst,
    output logic        en_out,
    output logic [15:0] rdata,
    output logic        lock,
    output logic        lol,
    output logic        search_fail,
    output logic        cal_done,
    output logic [2:0]  d
);
    logic [7:0]  fine0, hold_len, acq_len, dco_len, bias_len, fine;
    logic signed [2:0] s;
    logic [15:0] i_acc;
    logic        load_i, restore_i, codes_valid, acq_start, run, acq_busy;

    // TDC sample on the falling REF edge (its measurement of the rising edge)
    logic [31:0] q_s;
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) q_s <= '0;
        else        q_s <= tdc_q;
    // Reset while REF is low; held in reset while the TDC is off.
    assign tdc_rst = !(ref_clk && en_tdc);

    logic [5:0]        code;
    logic signed [6:0] e2;
    logic              sat;
    leeway_tdc_decode u_dec (.therm(q_s), .code(code), .e2(e2), .sat(sat));

    leeway_regs #(
        .P_AIC(P_AIC), .P_CAP(P_CAP), .P_AIF(P_AIF), .P_GCB(P_GCB), .P_FINE(P_FINE),
        .P_S(P_S), .P_PRE(P_PRE), .P_PSEL(P_PSEL), .P_HOLD(P_HOLD), .P_ACQ(P_ACQ),
        .P_DCO_LEN(P_DCO_LEN), .P_BIAS_LEN(P_BIAS_LEN)
    ) u_regs (
        .clk(ref_clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we),
        .status({fine, 2'b00, codes_valid, acq_busy, cal_done, search_fail, lol, lock}),
        .i_acc(i_acc), .rdata(rdata),
        .aic(aic), .cap(cap), .aif(aif), .gcb(gcb), .fine0(fine0), .s(s),
        .pre(pre), .psel(psel), .hold_len(hold_len), .acq_len(acq_len),
        .dco_len(dco_len), .bias_len(bias_len)
    );

    leeway_seq u_seq (
        .clk(ref_clk), .rst_n(rst_n), .standby(standby), .lock(lock), .dco_len(dco_len),
        .bias_len(bias_len), .en_dco(en_dco), .en_div(en_div), .en_tdc(en_tdc),
        .en_out(en_out), .div_rst_n(div_rst_n), .load_i(load_i), .restore_i(restore_i),
        .codes_valid(codes_valid), .acq_start(acq_start), .run(run)
    );

    leeway_filter u_filter (
        .clk(ref_clk), .rst_n(rst_n), .run(run), .load(load_i), .i_preset(fine0),
        .save(lock), .restore(restore_i),
        .s(s), .acq_start(acq_start), .hold_len(hold_len), .acq_len(acq_len),
        .e2(e2), .sat(sat), .fine(fine), .fb(fb), .fu(fu), .i_acc(i_acc),
        .acq_busy(acq_busy)
    );

    leeway_lockdet u_lock (
        .clk(ref_clk), .rst_n(rst_n), .clear(acq_start), .active(run),
        .mask(acq_busy), .e2(e2), .sat(sat), .fine(fine), .lock(lock), .lol(lol)
    );

    // Not in this build (next issue): the search and the loop-gain tuning.
    assign search_fail = 1'b0;
    assign cal_done    = 1'b0;
    assign d           = 3'd0;
endmodule
