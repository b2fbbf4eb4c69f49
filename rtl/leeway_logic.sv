// leeway_logic: the PLL's logic, all in the REF domain. The sequencer runs the
// cold start (search, aligned restart, acquisition, calibration), the wake and
// the recovery from a loss of lock; the PI filter closes the loop on the
// dithered TDC error, and tracking moves AIF and CAP in lock. The TDC word is
// sampled on the falling REF edge and the TDC is reset while REF is low; every
// other output changes on the rising edge.
`timescale 1ps/1ps
module leeway_logic #(
    parameter logic [1:0]   P_AIC        = 2'd2,
    parameter logic [4:0]   P_CAP        = 5'd16,
    parameter logic [2:0]   P_AIF        = 3'd4,
    parameter logic [3:0]   P_GCB        = 4'd0,
    parameter logic [7:0]   P_FINE       = 8'd128,
    parameter logic [2:0]   P_S          = 3'd0,
    parameter logic [7:0]   P_PRE        = 8'd0,
    parameter logic         P_PSEL       = 1'b0,
    parameter logic [7:0]   P_HOLD       = 8'd8,
    parameter logic [7:0]   P_ACQ        = 8'd24,
    parameter logic [7:0]   P_DCO_LEN    = 8'd16,
    parameter logic [7:0]   P_BIAS_LEN   = 8'd125,
    parameter logic [3:0]   P_CTRL       = 4'b1111,   // {dither, tracking, tuning, search}
    parameter logic [2:0]   P_N          = 3'd4,
    parameter logic [3:0]   P_REACH      = 4'd4,
    parameter logic [3:0]   P_AIF_COUNTS = 4'd4,
    parameter logic [7:0]   P_WAKE_LEN   = 8'd8,
    parameter logic [3:0]   P_WAKE_N     = 4'd8,
    parameter logic [15:0]  P_GSTAR      = 16'd14156,
    parameter logic [159:0] P_KTAB       = 160'h8820_d7e9_e674_dc06_b59a_6197_3581_4d4e_9264_4d00,
    parameter logic [15:0]  P_G          = 16'd14156,
    parameter logic [11:0]  P_A          = 12'd768,
    parameter logic [15:0]  P_C          = 16'd3280
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        standby,
    input  logic [31:0] tdc_q,
    input  logic [7:0]  j,
    input  logic [5:0]  addr,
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
    // TDC sample on the falling REF edge; reset while REF is low
    logic [31:0] q_s;
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) q_s <= '0;
        else        q_s <= tdc_q;
    assign tdc_rst = !(ref_clk && en_tdc);

    logic [5:0]        code;
    logic signed [6:0] e2;
    logic              sat;
    leeway_tdc_decode u_dec (.therm(q_s), .code(code), .e2(e2), .sat(sat));

    // e = code - 15.5 + (d - 3.5)/8, in 1/16 TDC steps
    logic [3:0]        ctrl;
    logic [2:0]        d_applied;
    logic signed [9:0] e16;
    assign e16 = ctrl[3] ? 10'($signed({1'b0, code, 4'b0}) + $signed({7'b0, d_applied, 1'b0}) - 11'sd255)
                         : 10'(e2) * 10'sd8;
    leeway_dither u_dither (.clk(ref_clk), .rst_n(rst_n), .enable(ctrl[3]), .d(d),
                            .d_applied(d_applied));

    // registers
    logic [7:0]         fine0, hold_len, acq_len, dco_len, bias_len, wake_len, fine, pre_reg;
    logic               psel_reg, refused;
    logic signed [2:0]  s;
    logic [2:0]         n;
    logic [3:0]         reach, aif_counts, wake_n;
    logic signed [7:0]  fine_ofs;
    logic [15:0]        gstar, i_acc, g0, g, c, status;
    logic [159:0]       ktab;
    logic [11:0]        a;
    logic signed [13:0] r;
    logic [14:0]        count;
    logic               upd;
    logic [1:0]         upd_aic;
    logic [4:0]         upd_cap;
    logic [2:0]         upd_aif;
    logic [3:0]         upd_gcb;
    logic signed [2:0]  upd_s;
    logic               codes_valid, acq_busy, fail_slow, lock_raw, land_upd, div_wr;

    assign status = {fine, acq_busy, refused, codes_valid, cal_done, fail_slow, search_fail, lol, lock};

    // STATUS2: [1:0] the in-lock gain asked for a k beyond the table (01 below
    // k(0), 10 above k(15)), [2] a recovery from a loss of lock under way, [3]
    // an acquisition after a search did not lock (search_fail)
    logic [1:0]  gcb_rail;
    logic [15:0] status2;
    logic [7:0]  losses, recoveries;
    logic        lol_event, recovering, acq_fail, s_fail;
    assign status2  = {12'd0, acq_fail, recovering, gcb_rail};

    leeway_regs #(
        .P_AIC(P_AIC), .P_CAP(P_CAP), .P_AIF(P_AIF), .P_GCB(P_GCB), .P_FINE(P_FINE),
        .P_S(P_S), .P_PRE(P_PRE), .P_PSEL(P_PSEL), .P_HOLD(P_HOLD), .P_ACQ(P_ACQ),
        .P_DCO_LEN(P_DCO_LEN), .P_BIAS_LEN(P_BIAS_LEN), .P_CTRL(P_CTRL), .P_N(P_N),
        .P_REACH(P_REACH), .P_AIF_COUNTS(P_AIF_COUNTS), .P_WAKE_LEN(P_WAKE_LEN),
        .P_WAKE_N(P_WAKE_N), .P_GSTAR(P_GSTAR), .P_KTAB(P_KTAB)
    ) u_regs (
        .clk(ref_clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we),
        .upd(upd), .upd_aic(upd_aic), .upd_cap(upd_cap), .upd_aif(upd_aif),
        .upd_gcb(upd_gcb), .upd_s(upd_s), .upd_div(land_upd), .upd_pre(pre), .upd_psel(psel),
        .status(status), .i_acc(i_acc), .count(count), .g0(g0), .g(g), .a(a), .c(c),
        .events({recoveries, losses}), .status2(status2),
        .rdata(rdata), .refused(refused), .div_wr(div_wr),
        .aic(aic), .cap(cap), .aif(aif), .gcb(gcb), .fine0(fine0), .s(s),
        .pre(pre_reg), .psel(psel_reg), .hold_len(hold_len), .acq_len(acq_len),
        .dco_len(dco_len), .bias_len(bias_len), .ctrl(ctrl), .n(n), .reach(reach),
        .aif_counts(aif_counts), .wake_len(wake_len), .wake_n(wake_n), .fine_ofs(fine_ofs),
        .gstar(gstar), .ktab(ktab)
    );

    // sequencer
    logic load_i, restore_i, acq_start, acq_settled, run, search_start, cal_start, abort;
    logic final_lock, tracking, search_done, kcal_done, wake_go, wake_quiet, acq_fast;
    logic w_done, w_settled, w_busy, w_div_hold, w_psel, facq;
    logic [7:0] w_pre;
    leeway_seq u_seq (
        .clk(ref_clk), .rst_n(rst_n), .standby(standby), .ctrl(ctrl[2:0]), .dco_len(dco_len),
        .bias_len(bias_len), .wake_len(wake_len), .pre_reg(pre_reg), .psel_reg(psel_reg),
        .div_wr(div_wr), .locked(lock_raw), .loss(lol_event), .sat(sat), .e16(e16), .search_done(search_done),
        .search_fail(s_fail), .kcal_done(kcal_done), .w_done(w_done), .w_settled(w_settled),
        .w_busy(w_busy), .w_div_hold(w_div_hold), .w_pre(w_pre), .w_psel(w_psel),
        .en_dco(en_dco), .en_div(en_div), .en_tdc(en_tdc), .en_out(en_out),
        .div_rst_n(div_rst_n), .pre(pre), .psel(psel), .load_i(load_i), .restore_i(restore_i),
        .codes_valid(codes_valid), .cal_done(cal_done), .acq_start(acq_start),
        .acq_settled(acq_settled), .run(run),
        .search_start(search_start), .cal_start(cal_start), .wake_go(wake_go),
        .wake_quiet(wake_quiet), .acq_fast(acq_fast), .land_upd(land_upd), .acq_fail(acq_fail),
        .recovering(recovering), .facq(facq), .abort(abort), .final_lock(final_lock), .tracking(tracking)
    );
    assign lock        = final_lock;
    assign search_fail = s_fail || acq_fail;

    // frequency count and search
    logic       count_start, count_done, s_upd;
    logic [7:0] wlen;
    logic [1:0] s_aic;
    logic [4:0] s_cap;
    logic [2:0] s_aif;
    logic [4:0] adv;
    leeway_count u_count (
        .clk(ref_clk), .rst_n(rst_n), .j(j), .start(count_start), .abort(abort), .wlen(wlen),
        .done(count_done), .count(count), .adv(adv)
    );
    leeway_search u_search (
        .clk(ref_clk), .rst_n(rst_n), .start(search_start), .abort(abort), .n(n),
        .reach(reach), .aif_counts(aif_counts), .count_done(count_done), .count(count),
        .count_start(count_start), .wlen(wlen), .upd(s_upd), .aic(s_aic), .cap(s_cap),
        .aif(s_aif), .done(search_done), .fail(s_fail),
        .fail_slow(fail_slow)
    );

    // tracking's updates of A, C and r
    logic               t_steps;
    logic [11:0]        t_a;
    logic [15:0]        t_c;
    logic signed [13:0] t_r;

    // calibration
    logic               k_force, lock_clear, kcal_mask, k_upd, k_move;
    logic signed [7:0]  k_ofs;
    logic [15:0]        ginv;
    logic [4:0]         k_cap;
    logic [2:0]         k_aif;
    logic [3:0]         k_gcb;
    logic signed [2:0]  k_s;
    logic signed [19:0] k_delta;
    leeway_kcal #(.P_G(P_G), .P_A(P_A), .P_C(P_C)) u_kcal (
        .clk(ref_clk), .rst_n(rst_n), .start_cal(cal_start),
        .abort(abort), .e16(e16), .sat(sat), .locked(lock_raw), .cap(cap), .aif(aif),
        .gcb(gcb), .s(s), .n(n), .gstar(gstar), .ktab(ktab), .i_acc(i_acc),
        .upd_steps(t_steps), .a_new(t_a), .c_new(t_c), .r_new(t_r),
        .force_fine(k_force), .force_ofs(k_ofs), .lock_clear(lock_clear),
        .mask(kcal_mask), .upd(k_upd), .cap_o(k_cap), .aif_o(k_aif), .gcb_o(k_gcb),
        .s_o(k_s), .i_move(k_move), .i_delta(k_delta), .done(kcal_done),
        .gcb_rail(gcb_rail),
        .g0(g0), .g(g), .ginv(ginv), .a(a), .c(c), .r(r)
    );

    // Until a calibration has measured them, 1/G, A and C are the defaults
    // taken at the s in use: s is chosen so that G·2^s is G*, so the native G
    // is G*·2^-s, and A and C, in FINE LSB, scale with 1/G.
    localparam logic [31:0] GINV0 = 32'd268435456 / {16'd0, P_G};
    logic        cal_meas;
    logic [15:0] ginv_use, c_use;
    logic [11:0] a_use;
    function automatic logic [15:0] by_s(input logic [31:0] v, input logic signed [2:0] sh);
        logic [34:0] x;
        x = (sh >= 0) ? (35'(v) << sh) : (35'(v) >> (-sh));
        return (x > 35'd65535) ? 16'hFFFF : 16'(x);
    endfunction
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)         cal_meas <= 1'b0;
        else if (kcal_done) cal_meas <= 1'b1;
    assign ginv_use = cal_meas ? ginv : by_s(GINV0, s);
    assign a_use    = cal_meas ? a : 12'(by_s({20'd0, P_A}, s) > 16'd4095 ? 16'd4095 : by_s({20'd0, P_A}, s));
    assign c_use    = cal_meas ? c : by_s({16'd0, P_C}, s);

    // wake, recovery and a saturated acquisition: frequency and phase
    logic               w_force, w_upd, w_move;
    logic signed [7:0]  w_ofs;
    logic [4:0]         w_cap;
    logic [2:0]         w_aif;
    logic signed [19:0] w_delta;
    leeway_wake u_wake (
        .clk(ref_clk), .rst_n(rst_n), .start(wake_go), .held(!div_rst_n), .quiet_ok(wake_quiet), .recentre(cal_meas),
        .abort(abort),
        .e16(e16), .sat(sat), .adv(adv), .ginv(ginv_use), .a(a_use), .c(c_use), .aif_counts(aif_counts),
        .wake_n(wake_n), .cap(cap), .aif(aif), .i_acc(i_acc), .pre_reg(pre_reg), .psel_reg(psel_reg),
        .div_hold(w_div_hold), .pre(w_pre), .psel(w_psel), .force_fine(w_force),
        .force_ofs(w_ofs), .upd(w_upd), .cap_o(w_cap), .aif_o(w_aif), .i_move(w_move),
        .i_delta(w_delta), .done(w_done), .settled(w_settled), .busy(w_busy)
    );

    // tracking in lock
    logic               t_upd, t_move;
    logic [1:0]         t_aic;
    logic [4:0]         t_cap;
    logic [2:0]         t_aif;
    logic signed [19:0] t_delta;
    leeway_track u_track (
        .clk(ref_clk), .rst_n(rst_n), .enable(tracking), .i_acc(i_acc), .e16(e16), .sat(sat),
        .s(s), .aic(aic), .cap(cap), .aif(aif), .n(n), .a(a), .r(r), .upd(t_upd), .aic_o(t_aic),
        .cap_o(t_cap), .aif_o(t_aif), .i_move(t_move), .i_delta(t_delta), .step_upd(t_steps),
        .a_new(t_a), .c_new(t_c), .r_new(t_r)
    );

    // code updates: calibration, the wake, then search, then tracking
    always_comb begin
        upd = k_upd || w_upd || s_upd || t_upd;
        upd_aic = aic; upd_cap = cap; upd_aif = aif; upd_gcb = gcb; upd_s = s;
        if (k_upd) begin
            upd_cap = k_cap; upd_aif = k_aif; upd_gcb = k_gcb; upd_s = k_s;
        end else if (w_upd) begin
            upd_cap = w_cap; upd_aif = w_aif;
        end else if (s_upd) begin
            upd_aic = s_aic; upd_cap = s_cap; upd_aif = s_aif;
            if (ctrl[1]) upd_gcb = 4'd0;
        end else if (t_upd) begin
            upd_aic = t_aic; upd_cap = t_cap; upd_aif = t_aif;
        end
    end

    // loop filter
    logic signed [19:0] i_delta;
    logic signed [7:0]  force_ofs;
    logic               i_move, force_fine;
    assign i_move     = k_move || w_move || t_move;
    assign i_delta    = k_move ? k_delta : w_move ? w_delta : t_delta;
    assign force_fine = k_force || w_force || facq;
    assign force_ofs  = w_force ? w_ofs : k_ofs;
    leeway_filter u_filter (
        .clk(ref_clk), .rst_n(rst_n), .run(run), .load(load_i), .i_preset(fine0),
        .save(final_lock || t_move), .restore(restore_i), .s(s), .acq_start(acq_start),
        .acq_settled(acq_settled), .acq_fast(acq_fast),
        .hold_len(hold_len), .acq_len(acq_len), .e16(e16), .sat(sat),
        .force_fine(force_fine), .force_ofs(force_ofs), .i_move(i_move), .i_delta(i_delta),
        .fine_ofs(fine_ofs), .fine(fine), .fb(fb), .fu(fu), .i_acc(i_acc), .acq_busy(acq_busy)
    );

    // lock and loss of lock
    leeway_lockdet u_lock (
        .clk(ref_clk), .rst_n(rst_n), .clear(acq_start || lock_clear), .active(run),
        .mask(acq_busy || kcal_mask || w_busy), .e16(e16), .sat(sat), .fine(fine),
        .codes_top(aif == 3'd7 && cap == 5'd0), .codes_bottom(aif == 3'd0 && cap == 5'd31),
        .lock(lock_raw), .lol(lol), .loss(lol_event), .losses(losses), .recoveries(recoveries)
    );
endmodule
