// Tracking keeps I inside 128 ± 48 while the die temperature drifts: after 128
// cycles out of the window, and then every 16 cycles while I stays out, AIF,
// CAP or AIC moves one step and I takes the step's residual on the same edge.
// AIF stays within its half (0-3 or 4-7), at the half's end a CAP code is
// traded for the AIF codes that bring I nearest the centre, and at a CAP rail
// an AIC code for CAP codes. Each residual is learnt from the change of I's
// slope across its step, and one never taken before (an AIC trade, a major CAP
// carry, C after calibration or after an AIC trade) is first probed in the dwell.
`timescale 1ps/1ps
module leeway_track (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic [15:0]        i_acc,     // I, 8.8
    input  logic signed [9:0]  e16,       // TDC error, 1/16 step
    input  logic               sat,
    input  logic signed [2:0]  s,
    input  logic [1:0]         aic,
    input  logic [4:0]         cap,
    input  logic [2:0]         aif,
    input  logic [2:0]         n,
    input  logic [11:0]        a,         // A, Q4
    input  logic signed [13:0] r,         // r = nA - C, Q4
    output logic               upd,
    output logic [1:0]         aic_o,
    output logic [4:0]         cap_o,
    output logic [2:0]         aif_o,
    output logic               i_move,
    output logic signed [19:0] i_delta,
    output logic               step_upd,  // new A, C and r for the calibration's registers
    output logic [11:0]        a_new,
    output logic [15:0]        c_new,
    output logic signed [13:0] r_new
);
    localparam logic [15:0] I_HIGH = 16'd176 << 8;
    localparam logic [15:0] I_LOW  = 16'd80 << 8;
    localparam logic [7:0]  DWELL  = 8'd127;
    localparam logic [7:0]  BURST  = 8'd112;
    localparam logic [7:0]  MARK   = 8'd63;
    localparam logic [7:0]  READ   = 8'd66;
    localparam logic [7:0]  CALM   = 8'd64;
    localparam logic [4:0]  K_AIC0 = 5'd8;

    typedef enum logic [2:0] {K_NONE, K_A, K_C, K_DN, K_UP, K_X} kind_t;

    // window, judged on I without a probe's offset: on the edge where I
    // still holds it, the judgement of the edge before stands
    logic high, low, high_q, low_q, pr_back;
    assign high = pr_back ? high_q : i_acc > I_HIGH;
    assign low  = pr_back ? low_q : i_acc < I_LOW;

    // C, one CAP step in FINE LSB (Q4), and the CAP bank's carries into bits
    // 2, 3 and 4, whose steps differ from C (15 to 16 by 2.6 MHz at slow)
    logic [15:0]        c;
    logic signed [19:0] c_full;
    logic signed [11:0] dev [2:4];
    logic [4:2]         dev_new;
    assign c_full = $signed({17'd0, n}) * $signed({8'd0, a}) - 20'(r);
    assign c = (c_full < 0) ? 16'd0 : 16'(c_full);

    // the CAP step a trade takes: the ones below its carry
    logic [4:0]         cap_low;
    logic [2:0]         j;
    logic signed [19:0] c_step;
    always_comb begin
        cap_low = low ? cap : cap - 5'd1;
        j = 3'd0;
        for (int b = 0; b < 5; b++) if (cap_low[b] && j == 3'(b)) j = j + 3'd1;
        c_step = $signed({4'd0, c});
        if (j >= 3'd2) c_step = c_step + 20'(dev[j]);
        if (c_step < 0) c_step = '0;
    end

    // AIF codes a trade moves back: of those whose steps stay within the CAP
    // step, so that the residual moves I toward the centre, the count that
    // brings I nearest 128
    logic [1:0]  m;
    logic [15:0] to_mid, res_m, miss, miss_best, c_res;
    assign to_mid = (i_acc > 16'(128 << 8)) ? (i_acc - 16'(128 << 8)) >> 4 : (16'(128 << 8) - i_acc) >> 4;
    always_comb begin
        m = 2'd0; miss_best = '1;
        for (int k = 0; k < 4; k++) begin
            res_m = 16'(c_step) - 16'(a) * 16'(k);
            miss  = (res_m > to_mid) ? res_m - to_mid : to_mid - res_m;
            if (20'(a) * 20'(k) <= 20'(c_step) && miss < miss_best) begin
                m = 2'(k); miss_best = miss;
            end
        end
        c_res = 16'(c_step) - 16'(a) * 16'(m);
    end

    // AIC trades: CAP codes and residual (Q4), AIC down and up
    logic [4:0]  k_dn, k_up;
    logic [15:0] x_dn, x_up;
    logic        new_dn, new_up;

    // the next step on this side
    kind_t       kind;
    logic [1:0]  p_aic;
    logic [4:0]  p_cap;
    logic [2:0]  p_aif;
    logic [15:0] p_res;
    always_comb begin
        kind = K_NONE; p_aic = aic; p_cap = cap; p_aif = aif; p_res = '0;
        if (low) begin
            if (aif[1:0] != 2'd0) begin
                kind = K_A; p_aif = aif - 3'd1; p_res = 16'(a);
            end else if (cap != 5'd31) begin
                kind = K_C; p_cap = cap + 5'd1; p_aif = aif + 3'(m); p_res = c_res;
            end else if (aic != 2'd0) begin
                kind = K_DN; p_aic = aic - 2'd1; p_cap = cap - k_dn; p_res = x_dn;
            end else if (aif != 3'd0) begin
                kind = K_X; p_aif = aif - 3'd1; p_res = 16'(a);
            end
        end else if (high) begin
            if (aif[1:0] != 2'd3) begin
                kind = K_A; p_aif = aif + 3'd1; p_res = 16'(a);
            end else if (cap != 5'd0) begin
                kind = K_C; p_cap = cap - 5'd1; p_aif = aif - 3'(m); p_res = c_res;
            end else if (aic != 2'd3) begin
                kind = K_UP; p_aic = aic + 2'd1; p_cap = cap + k_up; p_res = x_up;
            end else if (aif != 3'd7) begin
                kind = K_X; p_aif = aif + 3'd1; p_res = 16'(a);
            end
        end
    end

    // A over C (Q5), one bit a cycle: A and C are both tank steps over KDCO,
    // so where C's error is KDCO's drift, A moves in proportion
    logic [7:0]  a_per_c, ac_try, c_per_a, ca_try;
    logic [11:0] a_was;
    logic [15:0] c_was;
    logic [2:0]  sar_bit;
    assign ac_try = a_per_c | 8'(1 << sar_bit);
    assign ca_try = c_per_a | 8'(1 << sar_bit);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_per_c <= '0; c_per_a <= '0; a_was <= '0; c_was <= '0; sar_bit <= '0;
        end else if (a != a_was || c != c_was) begin
            a_was <= a; c_was <= c; sar_bit <= 3'd7; a_per_c <= '0; c_per_a <= '0;
        end else begin
            if (24'(c) * 24'(ac_try) <= (24'(a) << 5)) a_per_c <= ac_try;
            if (24'(a) * 24'(ca_try) <= (24'(c) << 5)) c_per_a <= ca_try;
            if (sar_bit != 3'd0) sar_bit <= sar_bit - 3'd1;
        end
    end

    // a residual's error (Q4, signed toward I's move) into its register
    logic signed [19:0] err_in, a_sum, c_sum, x_sum, a_lim, c_lim, r_sum, dev_sum, a_scaled, c_scaled;
    kind_t              err_kind;
    logic               err_both;
    logic [2:0]         err_j;
    always_comb begin
        a_scaled = 20'((28'(err_in) * $signed({20'd0, a_per_c})) >>> 5);
        c_scaled = 20'((28'(err_in) * $signed({20'd0, c_per_a})) >>> 5);
        a_sum = $signed({8'd0, a});
        c_sum = $signed({4'd0, c});
        if (err_kind == K_A)  a_sum = a_sum + err_in;
        else                  c_sum = c_sum + err_in;
        if (err_kind == K_C && err_both) a_sum = a_sum + a_scaled;
        if (err_kind == K_A && err_both) c_sum = c_sum + c_scaled;
        a_lim = (a_sum < 20'sd16) ? 20'sd16 : (a_sum > 20'sd4095) ? 20'sd4095 : a_sum;
        c_lim = (c_sum < 20'sd0) ? 20'sd0 : (c_sum > 20'sd65535) ? 20'sd65535 : c_sum;
        r_sum = $signed({17'd0, n}) * a_lim - c_lim;
        x_sum = $signed({4'd0, (err_kind == K_DN) ? x_dn : x_up}) + err_in;
        dev_sum = (err_j >= 3'd2) ? 20'(dev[err_j]) + err_in : err_in;
    end

    // Probe: one cycle at the coming step's codes with I moved by its
    // residual. The kick is read from the second and third samples after it
    // against the two before, in pairs because the dithered loop idles in a
    // two-cycle wobble of up to 3/4 step, and taken into Q4 LSB as
    // kick16 · 2^s / G* (G* = 0.0135). G·2^s is G* only near the calibration's
    // temperature, so a reading is a step toward the residual, and a run of
    // probes, weighed 1 (C's first 1/2), 1/2, 1/4 twice, 1/8 four times, then
    // 1/16, converges on it.
    logic signed [10:0] kick16, base, first;
    logic signed [23:0] kick_q4;
    assign kick16  = 11'((12'(first) + 12'(e16)) >>> 1) - base;
    assign kick_q4 = (s >= 0) ? (24'(kick16) * 24'sd74) <<< s : (24'(kick16) * 24'sd74) >>> (-s);

    // Which probe a dwell runs: C after a calibration or an AIC trade (the
    // calibration's C was 1.5 MHz out at slow, KDCO moves by up to a third
    // with AIC), a major CAP carry not taken before, and every AIC trade.
    // C is probed in every dwell until the first trade, as a trade from
    // wherever AIF stands with the AIF codes its half leaves room for.
    logic  fresh_c, follow_a, c_first, a_first;
    kind_t want;
    logic  c_ok;
    logic [4:0]  c_cap;
    logic [2:0]  c_aif;
    logic [1:0]  c_m;
    logic [15:0] c_pres;
    always_comb begin
        c_ok   = low ? cap != 5'd31 : cap != 5'd0;
        c_cap  = low ? cap + 5'd1 : cap - 5'd1;
        c_m    = low ? ((m > ~aif[1:0]) ? ~aif[1:0] : m) : ((m > aif[1:0]) ? aif[1:0] : m);
        c_aif  = low ? aif + 3'(c_m) : aif - 3'(c_m);
        c_pres = 16'(c_step) - 16'(a) * 16'(c_m);
    end
    always_comb begin
        want = K_NONE;
        if ((kind == K_A || kind == K_C) && fresh_c && c_ok) want = K_C;
        else if (kind == K_C && j >= 3'd3 && dev_new[j])    want = K_C;
        else if (kind == K_DN || kind == K_UP)              want = kind;
    end

    // A probe must leave I clear of FINE's ends, or its reading is the clamp's.
    logic signed [19:0] move, pr_move;
    logic signed [20:0] i_probe;
    logic               pr_ok;
    assign move    = low ? (20'($signed({1'b0, p_res})) <<< 4) : -(20'($signed({1'b0, p_res})) <<< 4);
    assign pr_move = (want == K_C && fresh_c) ? (low ? (20'($signed({1'b0, c_pres})) <<< 4) : -(20'($signed({1'b0, c_pres})) <<< 4))
                   : move;
    assign i_probe = $signed({5'd0, i_acc}) + 21'(pr_move);
    assign pr_ok   = i_probe >= 21'sd6144 && i_probe <= 21'sd59392;

    // dwell and probes (up to 16 in a dwell, one every 8 cycles)
    logic [7:0]  dwell, calm;
    logic        burst, side_high, probing, pr_on, pr_live;
    kind_t       pr_kind;
    logic signed [1:0] pr_dir;
    logic [1:0]  pr_aic;
    logic [4:0]  pr_cap;
    logic [2:0]  pr_aif, pr_j;
    logic [4:0]  pr_n, c_count, n_eff;
    logic signed [19:0] pr_delta;
    logic [2:0]  gain;
    logic [11:0] a_kept;
    logic [15:0] c_kept;
    assign n_eff = (pr_kind == K_C && pr_j < 3'd3) ? c_count : pr_n;
    assign gain  = (n_eff == 5'd0) ? 3'd0 : (n_eff == 5'd1) ? 3'd1 : (n_eff <= 5'd3) ? 3'd2
                 : (n_eff <= 5'd7) ? 3'd3 : 3'd4;

    // Reads: I's change over 64 cycles after a step less its change over the
    // 64 before. I takes 64 % of a frequency error into itself within 64
    // cycles at the loop's nominal gains, nearly whatever G is, so the read is
    // scaled by 25/16, and by 5/4 more, which halves the lag behind KDCO's
    // drift between reads for an overshoot of a quarter.
    logic [7:0]  since;
    logic [15:0] i_mark, i_from;
    logic signed [16:0] d_before;
    logic signed [17:0] d_after, d_slope;
    logic signed [19:0] rd_err;
    logic        rd_on, rd_both;
    kind_t       rd_kind;
    logic [2:0]  rd_j;
    logic signed [1:0] rd_dir;
    assign d_after = $signed({2'b0, i_acc}) - $signed({2'b0, i_from});
    assign d_slope = d_after - 18'(d_before);
    assign rd_err  = 20'((28'(d_slope) * 28'sd25) >>> 8);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dwell <= '0; calm <= '0; burst <= 1'b0; side_high <= 1'b0; probing <= 1'b0;
            pr_on <= 1'b0; pr_live <= 1'b0; high_q <= 1'b0; low_q <= 1'b0; pr_back <= 1'b0;
            pr_kind <= K_NONE; pr_dir <= '0; pr_aic <= '0; pr_cap <= '0; pr_aif <= '0;
            pr_j <= '0; pr_n <= '0; c_count <= '0; pr_delta <= '0; base <= '0; first <= '0;
            upd <= 1'b0; aic_o <= '0; cap_o <= '0; aif_o <= '0; i_move <= 1'b0; i_delta <= '0;
            step_upd <= 1'b0; a_new <= '0; c_new <= '0; r_new <= '0;
            k_dn <= K_AIC0; k_up <= K_AIC0; x_dn <= '0; x_up <= '0; new_dn <= 1'b1; new_up <= 1'b1;
            fresh_c <= 1'b1; follow_a <= 1'b0; c_first <= 1'b1; a_first <= 1'b1; a_kept <= '0; c_kept <= '0;
            dev[2] <= '0; dev[3] <= '0; dev[4] <= '0; dev_new <= '1;
            since <= '1; i_mark <= '0; i_from <= '0; d_before <= '0; rd_on <= 1'b0; rd_both <= 1'b0;
            rd_kind <= K_NONE; rd_j <= '0; rd_dir <= '0;
            err_in <= '0; err_kind <= K_NONE; err_both <= 1'b0; err_j <= '0;
        end else begin
            upd <= 1'b0; i_move <= 1'b0; step_upd <= 1'b0;
            high_q <= high; low_q <= low; pr_back <= pr_on;
            err_kind <= K_NONE; err_in <= '0; err_both <= 1'b0;
            if (since != 8'hFF) since <= since + 8'd1;

            // a learnt error, one cycle after it was read
            case (err_kind)
                K_A, K_C: begin
                    if (err_kind == K_C && err_j >= 3'd2) begin
                        dev[err_j] <= (dev_sum > 20'sd2047) ? 12'sd2047
                                    : (dev_sum < -20'sd2047) ? -12'sd2047 : 12'(dev_sum);
                    end else begin
                        step_upd <= 1'b1;
                        a_new <= 12'(a_lim);
                        c_new <= 16'(c_lim);
                        r_new <= (r_sum > 20'sd8191) ? 14'sd8191 : (r_sum < -20'sd8191) ? -14'sd8191 : 14'(r_sum);
                    end
                end
                // an AIC trade's residual stays within 0 ... C: a CAP code more or less
                K_DN: begin
                    x_dn <= 16'(x_sum);
                    if (x_sum < 0 && k_dn > 5'd1) begin
                        k_dn <= k_dn - 5'd1; x_dn <= 16'(x_sum + $signed({4'd0, c}));
                    end else if (x_sum >= $signed({4'd0, c}) && k_dn < 5'd30) begin
                        k_dn <= k_dn + 5'd1; x_dn <= 16'(x_sum - $signed({4'd0, c}));
                    end else if (x_sum < 0) x_dn <= '0;
                end
                K_UP: begin
                    x_up <= 16'(x_sum);
                    if (x_sum < 0 && k_up > 5'd1) begin
                        k_up <= k_up - 5'd1; x_up <= 16'(x_sum + $signed({4'd0, c}));
                    end else if (x_sum >= $signed({4'd0, c}) && k_up < 5'd30) begin
                        k_up <= k_up + 5'd1; x_up <= 16'(x_sum - $signed({4'd0, c}));
                    end else if (x_sum < 0) x_up <= '0;
                end
                default: ;
            endcase

            // a probe's codes and I are always put back on the next edge
            if (pr_on) begin
                pr_on <= 1'b0;
                upd <= 1'b1; aic_o <= pr_aic; cap_o <= pr_cap; aif_o <= pr_aif;
                i_move <= 1'b1; i_delta <= -pr_delta;
            end

            // the read after a step
            if (rd_on) begin
                if (since == 8'd2) i_from <= i_acc;
                if (since == READ) begin
                    rd_on <= 1'b0;
                    err_kind <= rd_kind; err_j <= rd_j; err_both <= rd_both;
                    err_in <= (rd_dir > 0) ? rd_err : -rd_err;
                    if (rd_kind == K_C && rd_j < 3'd2) c_first <= 1'b0;
                    if (rd_kind == K_A) a_first <= 1'b0;
                end
            end

            // no probe in the first 64 cycles of tracking, while a wake hands over
            if (!enable)           calm <= '0;
            else if (calm != CALM) calm <= calm + 8'd1;
            if (enable) begin a_kept <= a; c_kept <= c; end

            if (!enable) begin
                dwell <= '0; burst <= 1'b0; probing <= 1'b0; pr_live <= 1'b0; rd_on <= 1'b0;
                // a new calibration's C is probed again (a wake keeps it)
                if (a != a_kept || c != c_kept) begin
                    fresh_c <= 1'b1; c_first <= 1'b1; a_first <= 1'b1; c_count <= '0;
                end
                // an AIC trade not yet probed starts from half a CAP step
                if (new_dn) x_dn <= c >> 1;
                if (new_up) x_up <= c >> 1;
            end else if (!(high || low) || (dwell != 8'd0 && side_high != high)) begin
                dwell <= '0; burst <= 1'b0; probing <= 1'b0; pr_live <= 1'b0;
            end else if (dwell != DWELL) begin
                if (dwell == 8'd0) side_high <= high;
                if (dwell == MARK) i_mark <= i_acc;
                dwell <= dwell + 8'd1;

                // probes
                if (!burst) begin
                    case (dwell[2:0])
                        3'd0: if (want != K_NONE && pr_ok && calm == CALM && dwell <= 8'd120) begin
                            probing <= 1'b1; rd_on <= 1'b0;
                            pr_on <= 1'b1; pr_live <= 1'b1; pr_kind <= want;
                            pr_n <= (probing && pr_kind == want) ? pr_n + 5'(pr_n != 5'd31) : 5'd0;
                            pr_aic <= aic; pr_cap <= cap; pr_aif <= aif;
                            upd <= 1'b1; aic_o <= p_aic; cap_o <= p_cap; aif_o <= p_aif;
                            i_move <= 1'b1; i_delta <= pr_move; pr_delta <= pr_move;
                            pr_dir <= low ? 2'sd1 : -2'sd1;
                            // a fresh C takes the error even ahead of a major carry:
                            // KDCO's move after an AIC trade outweighs the carry's own
                            pr_j <= (want == K_C && fresh_c) ? 3'd0 : j;
                            if (want == K_C && fresh_c) begin
                                aic_o <= aic; cap_o <= c_cap; aif_o <= c_aif;
                                c_count <= c_count + 5'(c_count != 5'd31);
                            end
                        end
                        3'd1: base <= 11'(e16);
                        3'd2: base <= 11'((12'(base) + 12'(e16)) >>> 1);
                        3'd4: first <= 11'(e16);
                        3'd5: if (pr_live && !sat) begin
                            // after an AIC trade A follows C, as KDCO moved both
                            err_kind <= pr_kind; err_j <= pr_j;
                            err_both <= follow_a && pr_kind == K_C && pr_j < 3'd3;
                            err_in <= (pr_dir > 0) ? 20'(kick_q4 >>> gain) : -20'(kick_q4 >>> gain);
                            if (pr_kind == K_C && pr_j < 3'd3 && c_count >= 5'd8) follow_a <= 1'b0;
                            if (pr_kind == K_DN) new_dn <= 1'b0;
                            if (pr_kind == K_UP) new_up <= 1'b0;
                            pr_live <= 1'b0;
                        end
                        default: ;
                    endcase
                end
            end else if (kind != K_NONE && !pr_on) begin
                // the step, and a read after it unless another step came
                // within 128 cycles before
                dwell <= BURST; burst <= 1'b1; probing <= 1'b0; pr_live <= 1'b0;
                upd <= 1'b1; aic_o <= p_aic; cap_o <= p_cap; aif_o <= p_aif;
                i_move <= 1'b1; i_delta <= move;
                since <= '0;
                rd_on <= !burst && since >= 8'd128 && kind != K_X;
                rd_kind <= kind; rd_j <= j; rd_dir <= low ? 2'sd1 : -2'sd1;
                // a lone CAP step's error is mostly KDCO's drift (not the first,
                // which is the calibration's)
                rd_both <= (kind == K_A && !a_first) || (kind == K_C && m == 2'd0 && j < 3'd2 && !c_first);
                d_before <= $signed({1'b0, i_acc}) - $signed({1'b0, i_mark});
                if (kind == K_DN || kind == K_UP) begin
                    fresh_c <= 1'b1; follow_a <= 1'b1; c_first <= 1'b1; c_count <= '0;
                    dev_new <= '1;
                end
                if (kind == K_C) begin
                    fresh_c <= 1'b0; follow_a <= 1'b0;
                    if (j >= 3'd2) dev_new[j] <= 1'b0;
                end
            end
        end
    end
endmodule
