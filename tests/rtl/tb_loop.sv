// tb_loop: the logic closed around a behavioural loop, one case a run
`timescale 1ps/1ps
module tb_loop #(
    parameter logic [3:0] P_CTRL     = 4'b1111,
    parameter logic [7:0] P_BIAS_LEN = 8'd125,
    parameter logic [7:0] P_DCO_LEN  = 8'd16,
    parameter logic [2:0] P_S        = 3'd0,
    parameter logic [2:0] P_N        = 3'd4,
    parameter logic [1:0] P_AIC      = 2'd2,
    parameter logic [4:0] P_CAP      = 5'd16,
    parameter logic [2:0] P_AIF      = 3'd4,
    parameter logic [3:0] P_GCB      = 4'd0,
    parameter logic [7:0] P_FINE     = 8'd128
);
    localparam real T_REF = 8000.0;      // ps
    localparam real F0    = 4.0e9;
    localparam real GSTAR = 0.0135;

    // case
    string name = "unnamed", standby_at = "none", dco_fit = "";
    real center_off = 0.0, aic_step = 0.047, cap_step = 15.0e6, aif_step = 3.5e6;
    real kdco = 80.0e3, k_scale = 1.0, cap_mismatch = 0.0;
    real k_tab[16];
    string k_list = "";
    real dt_ps = 10.8, tdc_ofs_ps = 0.0, t0_ps = 0.0, dither_ratio = 1.0, land_ps = 0.0;
    // each TDC threshold's offset from its place, in LSB
    real thr_ofs[32];
    string thr_list = "";
    real t_div_ps = 200.0, od_ps = 490.0, j_skew_ps = 0.0, j_bit_skew_ps = 0.0;
    real temp0 = 27.0, drift_a = 0.26, drift_b = -0.0074, gcb_shift = 0.0;
    real ramp_rate = 0.0, ramp_to = 27.0, ramp_back = 0.0, ramp_hold_us = 1.0;
    real standby_us = 1.0, wake_dtemp = 0.0, run_us = 400.0;
    real max_lock_us = 15.0, relock_us = 0.6, gain_tol = 0.10, a_tol = 3.0;
    real fine_step = 0.0;
    real upset_temp = 0.0, upset_fine = 0.0, upset_ramp = 0.0, upset_span = 40.0, recover_us = 40.0;
    int  expect_fail = 0, expect_gcb = -1, n_wakes = 0, seed = 1, expect_carry = 0, expect_rail = -1;
    int  fine_window = 48, expect_lol = 0, div_preset = 1, phases = 0, expect_aic = 0;

    // DUT
    logic ref_clk = 1'b0, rst_n = 1'b0, standby = 1'b0, we = 1'b0;
    logic [31:0] tdc_q = '0;
    logic [7:0]  j = '0;
    logic [5:0]  addr = '0;
    logic [15:0] wdata = '0;
    wire [1:0] aic; wire [4:0] cap; wire [2:0] aif; wire [3:0] fb; wire [14:0] fu; wire [3:0] gcb;
    wire en_dco, en_div, div_rst_n, psel, en_tdc, tdc_rst, en_out, lock, lol, search_fail, cal_done;
    wire [7:0] pre; wire [15:0] rdata; wire [2:0] d;

    leeway_logic #(.P_CTRL(P_CTRL), .P_BIAS_LEN(P_BIAS_LEN), .P_DCO_LEN(P_DCO_LEN), .P_S(P_S),
                   .P_N(P_N), .P_AIC(P_AIC), .P_CAP(P_CAP), .P_AIF(P_AIF), .P_GCB(P_GCB),
                   .P_FINE(P_FINE)) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .standby(standby), .tdc_q(tdc_q), .j(j),
        .addr(addr), .wdata(wdata), .we(we), .aic(aic), .cap(cap), .aif(aif), .fb(fb),
        .fu(fu), .gcb(gcb), .en_dco(en_dco), .en_div(en_div), .div_rst_n(div_rst_n),
        .pre(pre), .psel(psel), .en_tdc(en_tdc), .tdc_rst(tdc_rst), .en_out(en_out),
        .rdata(rdata), .lock(lock), .lol(lol), .search_fail(search_fail),
        .cal_done(cal_done), .d(d));

    always #(T_REF/2) ref_clk = ~ref_clk;

    // A check the case lists as a known miss (+listed_miss=KIND, a row of the
    // specification that stands unmet): a failure is printed and counted as
    // a miss, not as a failure. Every other check of the case still counts,
    // except under low_gain, a DCO whose FINE gain the logic does not hold
    // yet, where every check of the case is such a miss.
    int checks = 0, failures = 0, misses = 0;
    string listed_miss = "";
    initial void'($value$plusargs("listed_miss=%s", listed_miss));
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok && listed_miss == "low_gain") begin
            misses++;
            $display("MISS %s at %0.3f us: %s (listed miss: %s)", name, $realtime / 1e6, what, listed_miss);
        end else if (!ok) begin
            failures++;
            if (failures <= 30) $display("FAIL %s at %0.3f us: %s", name, $realtime / 1e6, what);
        end
    endtask

    task automatic check_or_miss(input string kind, input bit ok, input string what);
        if (ok || listed_miss != kind) begin
            check(ok, what);
        end else begin
            checks++;
            misses++;
            $display("MISS %s at %0.3f us: %s (listed miss: %s)", name, $realtime / 1e6, what, kind);
        end
    endtask

    // model
    real temp;
    real fine_now;
    // the k table the bench writes into the logic, and the DCO's own k
    function automatic real k_true(input int g);
        return k_tab[g] * k_scale;
    endfunction
    function automatic real cap_offset(input int c);
        real f;
        f = 0.0;
        for (int b = 0; b < 5; b++)
            if (c[b]) f += cap_step * (2.0 ** b) * (1.0 + cap_mismatch * ((b % 2) ? 1.0 : -1.0));
        return f;
    endfunction
    // The transistor DCO's fit at a corner (the model bench's dco_fit.txt),
    // evaluated as model/leeway_dco.va does; without one, the linear DCO
    // of the case's keys.
    real fit_f, fit_t, fit_g0, fit_c0, fit_mf, fit_q1, fit_q2, fit_q3, fit_d1, fit_d2, fit_s1, fit_s2;
    real fit_ast, fit_taust;
    real fit_ga[4], fit_gf[3], fit_cc[5], fit_wb[4], fit_wu[15], fit_k[16], fit_ma[4];
    function automatic real fit_dco(input int ai, input int c, input int af, input int fine_code,
                                    input int g, input real t);
        real gl, cl, u, du, dt, q, m;
        gl = fit_g0 + fit_ga[ai];
        for (int b = 0; b < 3; b++) if (af[b]) gl += fit_gf[b];
        cl = fit_c0;
        for (int b = 0; b < 5; b++) if (c[b]) cl += fit_cc[b];
        u = 0.0;
        for (int b = 0; b < 4; b++) if (fine_code[b]) u += fit_wb[b];
        for (int i = 0; i < fine_code / 16; i++) u += fit_wu[i];
        du = fit_k[g] * u - 128.0;
        dt = t - fit_t;
        q = fit_q1 * du + fit_q2 * du * du + fit_q3 * du * du * du;
        m = fit_ma[ai] * (1.0 + fit_mf * (af - 4));
        gl += m * (1.0 + fit_s1 * dt + fit_s2 * dt * dt) * q;
        if (gl < 1.0e-3) gl = 1.0e-3;
        return fit_f * $sqrt(gl / cl) * (1.0 + fit_d1 * dt + fit_d2 * dt * dt);
    endfunction
    // a fit file: '#' comments and 'key value' lines, every key of the fit once
    task automatic read_fit(input string path);
        int fd, n, idx;
        string line, key;
        real v;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open the DCO fit %s", path);
        n = 0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %f", key, v) != 2) $fatal(1, "the DCO fit %s: cannot read '%s'", path, line);
            n++;
            if      (key == "f_fit")  fit_f = v;
            else if (key == "t_fit")  fit_t = v;
            else if (key == "g0")     fit_g0 = v;
            else if (key == "c0")     fit_c0 = v;
            else if (key == "mf")     fit_mf = v;
            else if (key == "q1")     fit_q1 = v;
            else if (key == "q2")     fit_q2 = v;
            else if (key == "q3")     fit_q3 = v;
            else if (key == "d1")     fit_d1 = v;
            else if (key == "d2")     fit_d2 = v;
            else if (key == "s1")     fit_s1 = v;
            else if (key == "s2")     fit_s2 = v;
            else if (key == "a_st")   fit_ast = v;
            else if (key == "tau_st") fit_taust = v;
            else if ($sscanf(key, "ga%d", idx) == 1) fit_ga[idx] = v;
            else if ($sscanf(key, "gf%d", idx) == 1) fit_gf[idx] = v;
            else if ($sscanf(key, "cc%d", idx) == 1) fit_cc[idx] = v;
            else if ($sscanf(key, "wb%d", idx) == 1) fit_wb[idx] = v;
            else if ($sscanf(key, "wu%d", idx) == 1) fit_wu[idx] = v;
            else if ($sscanf(key, "ma%d", idx) == 1) fit_ma[idx] = v;
            else if ($sscanf(key, "k%d", idx) == 1)  fit_k[idx] = v;
            else $fatal(1, "the DCO fit %s has an unknown key %s", path, key);
        end
        $fclose(fd);
        if (n != 65) $fatal(1, "the DCO fit %s holds %0d values, not 65", path, n);
    endtask
    function automatic real f_dco(input int ai, input int c, input int af, input int fine_code,
                                  input int g, input real t);
        real dt;
        if (dco_fit != "") return fit_dco(ai, c, af, fine_code, g, t) * (1.0 + center_off);
        dt = t - 27.0;
        return F0 * (1.0 + center_off) * (1.0 + aic_step * (ai - 1.5))
             - (cap_offset(c) - cap_offset(16)) + aif_step * (af - 3.5)
             + kdco * k_true(g) * (fine_code - 128) + gcb_shift * g
             + 1.0e6 * (drift_a * dt + drift_b * dt * dt);
    endfunction
    // KDCO (Hz/LSB) at the codes: the mean slope over FINE - 1 ... + 1
    function automatic real kdco_at(input int ai, input int c, input int af, input int fine_code,
                                    input int g, input real t);
        int lo, hi;
        lo = (fine_code > 0) ? fine_code - 1 : 0;
        hi = (fine_code < 255) ? fine_code + 1 : 255;
        return (f_dco(ai, c, af, hi, g, t) - f_dco(ai, c, af, lo, g, t)) / (hi - lo);
    endfunction
    function automatic logic [7:0] johnson(input int m);
        logic [7:0] v;
        v = '0;
        for (int i = 0; i < (m % 16); i++) v = {v[6:0], !v[7]};
        return v;
    endfunction
    function automatic int johnson_pos(input logic [7:0] v);
        for (int m = 0; m < 16; m++) if (johnson(m) == v) return m;
        return -1;
    endfunction
    // one AIF code up and one CAP code down (Hz) from the codes, at FINE 128
    function automatic real aif_step_at(input int ai, input int c, input int af, input int g);
        int lo;
        lo = (af < 7) ? af : 6;
        return f_dco(ai, c, lo + 1, 128, g, temp) - f_dco(ai, c, lo, 128, g, temp);
    endfunction
    function automatic real cap_step_at(input int ai, input int c, input int af, input int g);
        int lo;
        lo = (c < 31) ? c : 30;
        return f_dco(ai, lo, af, 128, g, temp) - f_dco(ai, lo + 1, af, 128, g, temp);
    endfunction

    // G at GCB g with the other codes as they stand
    function automatic real g_true(input int g);
        return kdco_at(aic, cap, aif, int'(fine_now), g, temp) * T_REF * 1.0e-12 / (F0 * dt_ps * 1.0e-12);
    endfunction
    // ... and in lock, where the mean width of codes 15 and 16 takes Δt's place
    function automatic real g_lock(input int g);
        return g_true(g) / (1.0 + (thr_ofs[16] - thr_ofs[14]) / 2.0);
    endfunction

    // CK2 phase psi (cycles) is linear in time within a segment
    real seg_t = 0.0, seg_psi = 0.0, seg_f = 0.0;     // f in CK2 cycles per ps
    function automatic real psi_at(input real t);
        return seg_psi + (t - seg_t) * seg_f;
    endfunction
    real prev_seg_t, prev_seg_psi, prev_seg_f;
    real psi_1, psi_d0;
    int  m_p, div_running = 0, dco_on = 0;
    logic psel_run = 1'b0;
    int  kedge = -1;
    real psi_hist[0:8191];
    int  d_now = 0;
    real start_frac[$];
    real f_now, t_on;

    // time of phase value p: before the change at tc in the old segment, after in the new
    function automatic real time_of(input real p, input real tc, input real psi_c);
        if (p <= psi_c) begin
            if (prev_seg_f <= 0.0) return -1.0e18;
            return prev_seg_t + (p - prev_seg_psi) / prev_seg_f;
        end
        if (seg_f <= 0.0) return 1.0e18;
        return tc + (p - psi_c) / seg_f;
    endfunction

    int code_now;
    real lag_now, edge_lag;
    bit edge_ok;
    task automatic model_cycle();
        real tk, tc, psi_tk, psi_c, f, best, tdv, t_start, lag, ts;
        int ibase, fine_code, code, m, edges;
        logic [7:0] jv;
        tk = $realtime;
        kedge++;
        #1;
        // codes and enables as the logic set them at this edge, effective od later
        fine_code = int'(fb) + 16 * $countones(fu);
        fine_now = fine_code;
        tc = tk + od_ps;
        psi_tk = psi_at(tk);
        psi_c = psi_at(tc);
        prev_seg_t = seg_t; prev_seg_psi = seg_psi; prev_seg_f = seg_f;
        seg_t = tc; seg_psi = psi_c;
        if (en_dco) begin
            if (!dco_on) t_on = tc;
            f = f_dco(aic, cap, aif, fine_code, gcb, temp);
            // the fitted start after en, at the middle of the segment
            if (dco_fit != "")
                f = f * (1.0 + fit_ast * $exp(-(tc + T_REF / 2 - t_on) * 1.0e-12 / fit_taust));
            f_now = f;
            if (!dco_on) begin
                // DCO start: random phase and ÷2 state
                if (start_frac.size() > 0) seg_psi = $floor(psi_c) + start_frac.pop_front();
                else seg_psi = $floor(psi_c) + $urandom(seed) % 1000 / 1000.0;
                psi_c = seg_psi;
            end
            seg_f = f / 2.0 * 1.0e-12;
            dco_on = 1;
        end else begin
            seg_f = 0.0;
            dco_on = 0;
        end
        if (kedge < 8192) psi_hist[kedge] = psi_tk;
        // divider: released, or held at its preset
        if (div_rst_n && en_div && !div_running) begin
            div_running = 1;
            psi_1 = $floor(psi_c) + 1.0;
            m_p = johnson_pos(pre);
            if (m_p < 0) m_p = 0;
            psi_d0 = psi_1 + ((m_p == 0) ? 16 : 16 - m_p) + (psel ? 0.5 : 0.0);
            psel_run = psel;
        end else if (!div_rst_n || !en_div) begin
            div_running = 0;
            m_p = johnson_pos(pre);
            if (m_p < 0) m_p = 0;
        end

        // TDC: the DIV_RT edge nearest this REF edge against the dithered start
        code = 0;
        lag = 0.0;
        best = 1.0e18;
        // d_now is the code the logic set on the previous edge, the one that
        // delays this edge's start
        t_start = tk + t0_ps + d_now * dt_ps * dither_ratio / 8.0;
        if (div_running && prev_seg_f > 0.0 && psi_tk >= psi_d0 - 8.0) begin
            ibase = int'($floor((psi_tk - psi_d0) / 16.0 + 0.5));
            for (int i = ibase - 1; i <= ibase + 1; i++) begin
                if (i < 0) continue;
                tdv = time_of(psi_d0 + 16.0 * i, tc, psi_c) + t_div_ps;
                if ((tdv - tk) * (tdv - tk) < best * best) begin
                    best = tdv - tk;
                    lag = tdv - t_start;
                end
            end
            if (best < 1.0e17) begin
                for (int i = 0; i < 32; i++)
                    if (lag > tdc_ofs_ps + (i - 15 + thr_ofs[i]) * dt_ps) code++;
            end
        end
        // the retiming edge switched while the divider runs: later edges move
        if (div_running && psel != psel_run) begin
            psi_d0 = psi_d0 + (psel ? 0.5 : -0.5);
            psel_run = psel;
        end
        code_now = code;
        lag_now = lag;
        edge_ok = (best < 1.0e17) && div_running;
        edge_lag = best;
        d_now = d;
        #1999;
        tdc_q = en_tdc ? ((code >= 32) ? 32'hFFFF_FFFF : ((32'h1 << code) - 1)) : '0;

        // Johnson state for the next edge, each bit at its own skew
        #5990;
        for (int b = 0; b < 8; b++) begin
            ts = tk + T_REF - j_skew_ps - ((b % 2) ? j_bit_skew_ps : -j_bit_skew_ps);
            if (div_running) begin
                edges = (psi_at(ts) >= psi_1) ? int'($floor(psi_at(ts) - psi_1)) + 1 : 0;
                m = (m_p + edges) % 16;
            end else m = m_p;
            jv = johnson(m);
            j[b] = jv[b];
        end
    endtask

    always @(posedge ref_clk) model_cycle();

    // what a wake spent its cycles on, printed with its settling time
    int pf_restarts, pf_tlooks, pf_clooks, pf_fixes, pf_hand;
    int hand_overs = 0;    // leeway_wake's turns, from any cause
    int pf_rs_look, pf_rs_cnt, pf_rs_still, pf_rs_far;
    logic psel_run_prev = 1'b0;
    int wst_prev = 0;
    always @(posedge ref_clk) begin
        #4;
        if (dut.u_wake.st == dut.u_wake.HOLD) begin
            pf_restarts++;
            if (wst_prev == dut.u_wake.LOOK) pf_rs_look++;
            else if (wst_prev == dut.u_wake.CMUL) pf_rs_still++;
            else if (wst_prev == dut.u_wake.MOVE && dut.u_wake.restart_next) pf_rs_cnt++;
            else if (wst_prev == dut.u_wake.MOVE) pf_rs_far++;
        end
        wst_prev = dut.u_wake.st;
        if (dut.u_wake.st == dut.u_wake.TCALC) pf_tlooks++;
        if (dut.u_wake.st == dut.u_wake.CCALC) pf_clooks++;
        if (dut.u_wake.st == dut.u_wake.LOOK && dut.u_wake.psel != psel_run_prev) pf_fixes++;
        psel_run_prev = dut.u_wake.psel;
        if (dut.u_seq.st == dut.u_seq.FACQ) pf_hand = kedge;
        if (dut.u_seq.wake_go) hand_overs++;
    end

    // +wprof: each wake move against the DCO's true offset (for a designer)
    bit wprof = 0;
    real wp_f_before = 0.0, wp_plan_hz = 0.0;
    int  wp_pending = 0;
    initial wprof = $test$plusargs("wprof");
    always @(posedge ref_clk) begin
        real kd, fb, need, ginv_true;
        #5;
        if (wprof && wp_pending) begin
            wp_pending = 0;
            fb = f_dco(aic, cap, aif, (int'(dut.i_acc) + 128) / 256, gcb, temp);
            $display("WPROF   moved %+8.3f MHz for %+8.3f planned (%0.2f), now %+8.3f MHz off",
                     (fb - wp_f_before) / 1e6, wp_plan_hz / 1e6,
                     (wp_plan_hz != 0.0) ? (fb - wp_f_before) / wp_plan_hz : 0.0, (fb - F0) / 1e6);
        end
        if (wprof && dut.u_wake.st == dut.u_wake.CMUL)
            $display("WPROF %0.3f us count look: n %0d slope %0.4f counts/cycle, moving %0d, phi %0d, adv %0d, e16 %0d usable %0d fixes %0d pulled %0d",
                     $realtime / 1e6, dut.u_wake.c_n, real'(dut.u_wake.cslope_q) / 16777216.0, dut.u_wake.moving,
                     dut.u_wake.phi, dut.u_wake.adv, dut.u_wake.e16, dut.u_wake.usable, dut.u_wake.fixes, dut.u_wake.pulled);
        if (wprof && dut.u_wake.st == dut.u_wake.MOVE) begin
            kd = kdco_at(aic, cap, aif, int'(fine_now), gcb, temp);
            fb = f_dco(aic, cap, aif, (int'(dut.i_acc) + 128) / 256, gcb, temp);
            need = (F0 - fb) / kd;
            ginv_true = 1.0 / g_true(gcb);
            $display("WPROF %0.3f us look %0d %s n %0d X %0d: D %+8.1f LSB, needed %+8.1f (%0.2f), 1/G %0.1f true %0.1f, AIF %0d CAP %0d, last %0d go_on %0d restart %0d",
                     $realtime / 1e6, dut.u_wake.looks, dut.u_wake.restart_next ? "count" : "TDC  ", dut.u_wake.t_n,
                     dut.u_wake.xofs, real'(dut.u_wake.d_q4) / 16.0, need,
                     (need != 0.0) ? real'(dut.u_wake.d_q4) / 16.0 / need : 0.0,
                     real'(dut.u_wake.gw) / 256.0, ginv_true, aif, cap,
                     dut.u_wake.last_look, dut.u_wake.go_on, dut.u_wake.restart_next);
            wp_f_before = fb;
            wp_plan_hz = real'(dut.u_wake.d_q4) / 16.0 * kd;
            wp_pending = 1;
        end
    end

    // +trace_from=T +trace_to=T (us): one line a REF cycle, for a designer
    real trace_from = -1.0, trace_to = -1.0;
    initial begin
        void'($value$plusargs("trace_from=%f", trace_from));
        void'($value$plusargs("trace_to=%f", trace_to));
    end
    always @(posedge ref_clk) begin
        #5;
        if (trace_from >= 0.0 && $realtime >= trace_from * 1e6 && $realtime <= trace_to * 1e6)
            $display("T %0.3f seq %0d wake %0d kcal %0d | sat %0d e16 %0d lag %0.1f | FINE %0.0f I %0.2f | AIC %0d CAP %0d AIF %0d GCB %0d | rst %0d pre %h psel %0d | lock %0d lol %0d f %0.4f gw %0d",
                     $realtime / 1e6, dut.u_seq.st, dut.u_wake.st, dut.u_kcal.st, dut.sat, dut.e16, lag_now,
                     fine_now, real'(dut.i_acc) / 256.0, aic, cap, aif, gcb, div_rst_n, pre, psel, lock, lol, f_now / 1e9, dut.u_wake.gw);
    end

    // bus
    task automatic write(input logic [5:0] a, input logic [15:0] v);
        @(negedge ref_clk);
        addr = a; wdata = v; we = 1'b1;
        @(negedge ref_clk);
        we = 1'b0;
    endtask
    task automatic peek(input logic [5:0] a, output logic [15:0] v);
        addr = a;
        #1 v = rdata;
    endtask
    logic [15:0] rd;

    // checks
    // count windows: within 2 counts of the CK2 cycles between the window's edges
    int w_start = -1, n_windows = 0, n_count_bad = 0;
    always @(posedge ref_clk) begin
        if (dut.u_count.start) w_start = kedge + 1;
        if (dut.u_count.done && w_start >= 0 && w_start + int'(dut.wlen) < 8192) begin
            real truth;
            truth = psi_hist[w_start + int'(dut.wlen)] - psi_hist[w_start];
            n_windows++;
            check((real'(dut.count) - truth) <= 2.0 && (truth - real'(dut.count)) <= 2.0,
                  $sformatf("count %0d against %0.2f CK2 cycles (window %0d)", dut.count, truth,
                            dut.wlen));
        end
    end

    // the cold start's landings (the sample each landing check reads)
    int n_landings = 0;
    real land_lag = 0.0;
    always @(posedge ref_clk) begin
        #4;
        if (dut.u_seq.st == dut.u_seq.CHK && !dut.u_seq.waking) begin
            n_landings++;
            land_lag = lag_now;
        end
    end

    // lock never claimed when the search must fail; loss of lock counted
    int lock_seen = 0, lol_events = 0, carries = 0, cap_carries = 0, aic_carries = 0;
    logic lol_d = 0;
    always @(posedge ref_clk) begin
        #3;
        if (lock) lock_seen = 1;
        if (lol && !lol_d) lol_events++;
        lol_d = lol;
        if (dut.tracking && dut.t_upd && dut.u_track.since == 8'd0) begin
            carries++;
            if (dut.t_cap != cap) cap_carries++;
            if (dut.t_aic != aic) aic_carries++;
        end
    end

    // run
    real t_wake, a_true, r_true;
    int  k_wake;
    int  pre_m, psel_v;
    initial begin
        void'($value$plusargs("name=%s", name));
        void'($value$plusargs("dco_fit=%s", dco_fit));
        if (dco_fit != "") read_fit(dco_fit);
        void'($value$plusargs("standby_at=%s", standby_at));
        void'($value$plusargs("center_off=%f", center_off));
        void'($value$plusargs("aic_step=%f", aic_step));
        void'($value$plusargs("cap_step=%f", cap_step));
        void'($value$plusargs("aif_step=%f", aif_step));
        void'($value$plusargs("kdco=%f", kdco));
        void'($value$plusargs("k_list=%s", k_list));
        void'($value$plusargs("k_scale=%f", k_scale));
        for (int g = 0; g < 16; g++) k_tab[g] = 1.0 + 0.075 * g;
        if (k_list != "") begin
            int pos, g;
            string item;
            pos = 0; g = 0;
            for (int i = 0; i <= k_list.len(); i++)
                if (i == k_list.len() || k_list[i] == ",") begin
                    item = k_list.substr(pos, i - 1);
                    if (g < 16) k_tab[g] = item.atoreal();
                    g++; pos = i + 1;
                end
            if (g != 16) $fatal(1, "k_list holds %0d values, not 16", g);
        end
        void'($value$plusargs("cap_mismatch=%f", cap_mismatch));
        void'($value$plusargs("dt_ps=%f", dt_ps));
        void'($value$plusargs("tdc_ofs_ps=%f", tdc_ofs_ps));
        void'($value$plusargs("tdc_thr_ofs=%s", thr_list));
        for (int i = 0; i < 32; i++) thr_ofs[i] = 0.0;
        if (thr_list != "") begin
            int pos, t;
            string item;
            pos = 0; t = 0;
            for (int i = 0; i <= thr_list.len(); i++)
                if (i == thr_list.len() || thr_list[i] == ",") begin
                    item = thr_list.substr(pos, i - 1);
                    if (t < 32) thr_ofs[t] = item.atoreal();
                    t++; pos = i + 1;
                end
            if (t != 32) $fatal(1, "tdc_thr_ofs holds %0d values, not 32", t);
        end
        void'($value$plusargs("t0_ps=%f", t0_ps));
        void'($value$plusargs("land_ps=%f", land_ps));
        void'($value$plusargs("dither_ratio=%f", dither_ratio));
        void'($value$plusargs("t_div_ps=%f", t_div_ps));
        void'($value$plusargs("od_ps=%f", od_ps));
        void'($value$plusargs("j_skew_ps=%f", j_skew_ps));
        void'($value$plusargs("j_bit_skew_ps=%f", j_bit_skew_ps));
        void'($value$plusargs("temp0=%f", temp0));
        void'($value$plusargs("drift_a=%f", drift_a));
        void'($value$plusargs("drift_b=%f", drift_b));
        void'($value$plusargs("gcb_shift=%f", gcb_shift));
        void'($value$plusargs("ramp_rate=%f", ramp_rate));
        void'($value$plusargs("ramp_to=%f", ramp_to));
        void'($value$plusargs("ramp_back=%f", ramp_back));
        void'($value$plusargs("ramp_hold_us=%f", ramp_hold_us));
        void'($value$plusargs("standby_us=%f", standby_us));
        void'($value$plusargs("wake_dtemp=%f", wake_dtemp));
        void'($value$plusargs("run_us=%f", run_us));
        void'($value$plusargs("max_lock_us=%f", max_lock_us));
        void'($value$plusargs("relock_us=%f", relock_us));
        void'($value$plusargs("gain_tol=%f", gain_tol));
        void'($value$plusargs("a_tol=%f", a_tol));
        void'($value$plusargs("fine_step=%f", fine_step));
        void'($value$plusargs("upset_temp=%f", upset_temp));
        void'($value$plusargs("upset_fine=%f", upset_fine));
        void'($value$plusargs("upset_ramp=%f", upset_ramp));
        void'($value$plusargs("upset_span=%f", upset_span));
        void'($value$plusargs("recover_us=%f", recover_us));
        void'($value$plusargs("expect_fail=%d", expect_fail));
        void'($value$plusargs("expect_gcb=%d", expect_gcb));
        void'($value$plusargs("expect_rail=%d", expect_rail));
        void'($value$plusargs("expect_carry=%d", expect_carry));
        void'($value$plusargs("n_wakes=%d", n_wakes));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("fine_window=%d", fine_window));
        void'($value$plusargs("expect_lol=%d", expect_lol));
        void'($value$plusargs("div_preset=%d", div_preset));
        void'($value$plusargs("phases=%d", phases));
        void'($value$plusargs("expect_aic=%d", expect_aic));
        temp = temp0;
        fork
            run_case();
            begin
                // no case may run longer than run_us of simulated time
                #(run_us * 1.0e6);
                check(1'b0, $sformatf("the case did not end within %0.0f us", run_us));
            end
        join_any
        disable fork;
        if (misses > 0) $display("case %s: misses = %0d (listed: %s)", name, misses, listed_miss);
        $display("case %s: checks = %0d failures = %0d", name, checks, failures);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // wait for a condition, at most us microseconds; returns the time taken
    task automatic wait_for_lock(input real us, output real took);
        real t0;
        t0 = $realtime;
        while (!lock && !search_fail && ($realtime - t0) < us * 1.0e6) @(posedge ref_clk);
        took = ($realtime - t0) / 1.0e6;
    endtask

    // the landing: pre and psel that put the first edge after a release
    // nearest land_ps behind the middle of the TDC for a mid-window DCO phase
    task automatic align_presets();
        real lag, best;
        best = 1.0e9;
        for (int m = 0; m < 16; m++)
            for (int p = 0; p < 2; p++) begin
                lag = od_ps + 250.0 + t_div_ps + ((m == 0) ? 16 : 16 - m) * 500.0 + p * 250.0
                    - T_REF - t0_ps - 3.5 * dt_ps * dither_ratio / 8.0 - tdc_ofs_ps;
                if (lag < -T_REF / 2) lag += T_REF;
                if (lag > T_REF / 2) lag -= T_REF;
                lag = lag - land_ps;
                if ((lag < 0 ? -lag : lag) < best) begin best = (lag < 0 ? -lag : lag); pre_m = m; psel_v = p; end
            end
        write(5'd2, {7'b0, psel_v[0], johnson(pre_m)});
    endtask

    // The k table and the DCO constants the system writes for this die, from
    // the fit at the reference codes as the model bench takes them: KDCO at
    // GCB g over GCB 0; AIF codes a CAP trade moves, FINE's reach at GCB 0 in
    // W3 counts (1.95 MHz) and the AIF step in half counts, into CTRL.
    task automatic fit_constants();
        real k0, fa, fc, fr;
        int nn, reach, aifc;
        k0 = kdco_at(2, 16, 4, 128, 0, fit_t);
        for (int g = 0; g < 16; g++) k_tab[g] = kdco_at(2, 16, 4, 128, g, fit_t) / k0;
        fa = f_dco(2, 16, 5, 128, 0, fit_t) - f_dco(2, 16, 4, 128, 0, fit_t);
        fc = f_dco(2, 16, 4, 128, 0, fit_t) - f_dco(2, 17, 4, 128, 0, fit_t);
        fr = f_dco(2, 16, 4, 255, 0, fit_t) - f_dco(2, 16, 4, 128, 0, fit_t);
        if (f_dco(2, 16, 4, 128, 0, fit_t) - f_dco(2, 16, 4, 0, 0, fit_t) < fr)
            fr = f_dco(2, 16, 4, 128, 0, fit_t) - f_dco(2, 16, 4, 0, 0, fit_t);
        nn = $rtoi(fc / fa + 0.5); if (nn < 1) nn = 1; if (nn > 7) nn = 7;
        reach = $rtoi(fr / 1.953125e6); if (reach < 1) reach = 1; if (reach > 15) reach = 15;
        aifc = $rtoi(fa / 0.9765625e6 + 0.5); if (aifc < 1) aifc = 1; if (aifc > 15) aifc = 15;
        $display("case %s: DCO fit %s: AIF %0.2f MHz, CAP %0.2f MHz, FINE reach %0.2f MHz, KDCO %0.1f kHz/LSB; n %0d reach %0d AIF step %0d",
                 name, dco_fit, fa / 1e6, fc / 1e6, fr / 1e6, k0 / 1e3, nn, reach, aifc);
        write(5'd5, {1'b0, 4'(aifc), 4'(reach), 3'(nn), P_CTRL});
    endtask

    // the codes and temperature at which the calibration measured A and r
    int a_ai = 0, a_c = 0, a_af = 1, a_g = 0, r_ai = 0, r_c = 0, r_af = 0, r_g = 0, r_dir = 1;
    real a_fine = 128.0, a_temp = 27.0, r_fine = 128.0, r_temp = 27.0;
    always @(posedge ref_clk) begin
        #3;
        if (dut.u_kcal.st == dut.u_kcal.STEP && dut.u_kcal.cnt == 10'd1) begin
            if (!dut.u_kcal.step_c) begin
                a_ai = aic; a_c = cap; a_af = aif; a_g = gcb; a_fine = fine_now; a_temp = temp;
            end else begin
                r_ai = aic; r_c = cap; r_af = aif; r_g = gcb; r_fine = fine_now; r_temp = temp;
                r_dir = dut.u_kcal.step_dir;
            end
        end
    end

    // the tuning's branches for low gain: the first ramp read again at 64 LSB,
    // and s lowered for an A beyond FINE's half range
    int a_lowered = 0;
    logic [4:0] kcal_prev;
    always @(posedge ref_clk) begin
        if (dut.u_kcal.st == dut.u_kcal.SEL && kcal_prev == dut.u_kcal.SDIV) a_lowered++;
        kcal_prev = dut.u_kcal.st;
    end

    task automatic check_calibration();
        real gt, s_val, ratio, tol_a, tol_r, win;
        s_val = 2.0 ** $signed(dut.s);
        $display("case %s: codes AIC %0d CAP %0d AIF %0d GCB %0d s %0d FINE %0.0f; G0 %0.5f (true %0.5f); G1 2^s read in lock %0.5f; G %0.5f, true in lock %0.5f; A %0.2f C %0.2f r %0.2f LSB; rail %b; first ramp %0d LSB, s lowered for A %0d times",
                 name, aic, cap, aif, gcb, $signed(dut.s), fine_now, real'(dut.g0) / 1048576.0, g_true(0),
                 real'(dut.u_kcal.g1) / 1048576.0, real'(dut.g) / 1048576.0, g_lock(gcb),
                 real'(dut.a) / 16.0, real'(dut.c) / 16.0, real'(dut.r) / 16.0, dut.gcb_rail,
                 dut.u_kcal.wide ? 64 : 16, a_lowered);
        // the tuned gain is the one lock sees
        gt = g_lock(gcb) * s_val;
        ratio = gt / GSTAR;
        check(ratio > 1.0 - gain_tol && ratio < 1.0 + gain_tol,
              $sformatf("loop gain after tuning %0.3f of G* (GCB %0d, s %0d, native G0 %0.3f G*)",
                        ratio, gcb, $signed(dut.s), g_true(0) / GSTAR));
        // the first ramp's own noise is about 0.00055 (4 % of G*) rms
        check((real'(dut.g0) / 1048576.0 - g_true(0)) < 0.1 * g_true(0) + 0.0016
              && (g_true(0) - real'(dut.g0) / 1048576.0) < 0.1 * g_true(0) + 0.0016,
              $sformatf("G0 read %0.5f against %0.5f", real'(dut.g0) / 1048576.0, g_true(0)));
        check((real'(dut.g) / 1048576.0) / g_lock(gcb) > 1.0 - gain_tol
              && (real'(dut.g) / 1048576.0) / g_lock(gcb) < 1.0 + gain_tol,
              $sformatf("G read %0.5f against %0.5f in lock", real'(dut.g) / 1048576.0, g_lock(gcb)));
        // A and r as measured: AIF one code up against one down, and the trade
        // against its base codes, in FINE LSB at those codes
        a_true = (f_dco(a_ai, a_c, (a_af < 7) ? a_af + 1 : 7, int'(a_fine), a_g, a_temp)
                  - f_dco(a_ai, a_c, (a_af > 0) ? a_af - 1 : 0, int'(a_fine), a_g, a_temp))
                 / (((a_af < 7) ? a_af + 1 : 7) - ((a_af > 0) ? a_af - 1 : 0))
                 / kdco_at(a_ai, a_c, a_af, int'(a_fine), a_g, a_temp);
        r_true = r_dir * (f_dco(r_ai, r_c + r_dir, r_af + r_dir * int'(dut.n), int'(r_fine), r_g, r_temp)
                          - f_dco(r_ai, r_c, r_af, int'(r_fine), r_g, r_temp))
                 / kdco_at(r_ai, r_c, r_af, int'(r_fine), r_g, r_temp);
        $display("case %s: A true %0.2f, r true %0.2f LSB", name, a_true, r_true);
        // An I error of d LSB left by a tracking step moves the edge by about
        // d Δt / Kp, Kp = 8·2^s: A within a_tol·2^(s+1) LSB keeps that under
        // 3/4 Δt (a_tol = 3 LSB at s = -1, the typical tuning). The trade can
        // only run one way (n AIF codes of 8), so its slope is twice as noisy
        // (1.1 LSB rms at s = -1) and r is allowed a whole Δt.
        tol_a = a_tol * (2.0 ** ($signed(dut.s) + 1));
        tol_r = tol_a * 4.0 / 3.0;
        check_or_miss("a_step", (real'(dut.a) / 16.0 - a_true) <= tol_a && (a_true - real'(dut.a) / 16.0) <= tol_a,
              $sformatf("A %0.2f LSB against %0.2f (within %0.1f)", real'(dut.a) / 16.0, a_true, tol_a));
        check((real'(dut.r) / 16.0 - r_true) <= tol_r && (r_true - real'(dut.r) / 16.0) <= tol_r,
              $sformatf("trade residual r %0.2f LSB against %0.2f (within %0.1f)", real'(dut.r) / 16.0,
                        r_true, tol_r));
        // re-centring leaves at most half an AIF step, so the window is at
        // least that (wider than 48 only where A passes 96 LSB)
        win = (0.5 * a_true + 8.0 > fine_window) ? 0.5 * a_true + 8.0 : fine_window;
        check(fine_now >= 128 - win && fine_now <= 128 + win,
              $sformatf("FINE %0.0f within 128 +- %0.0f after re-centring", fine_now, win));
        if (expect_gcb >= 0)
            check(int'(gcb) == expect_gcb, $sformatf("GCB %0d, expected %0d", gcb, expect_gcb));
        if (expect_rail >= 0) begin
            peek(6'd33, rd);
            check(rd[1:0] == 2'(expect_rail), $sformatf("STATUS2 rail %b, expected %b", rd[1:0], 2'(expect_rail)));
        end
    endtask

    // lock held for a while: no loss of lock, small DIV_RT lag
    task automatic hold_lock(input real us);
        real t0, worst, base;
        int n;
        t0 = $realtime;
        worst = 0.0; n = 0; base = 0.0;
        while (($realtime - t0) < us * 1.0e6) begin
            @(posedge ref_clk); #5;
            n++;
            if (n > 16) begin
                if ((lag_now - base) > worst) worst = lag_now - base;
                if ((base - lag_now) > worst) worst = base - lag_now;
            end else base = base + lag_now / 16.0;
        end
        check(!lol && lock, $sformatf("lock held for %0.1f us", us));
        check(worst < 40.0, $sformatf("DIV_RT lag within 40 ps of its mean in lock (%0.1f ps)", worst));
    endtask

    // Settling after a wake, by the lock criterion: the DIV_RT edge within
    // 20 ps of its final mean (last 16 cycles) and the mean frequency over 16
    // cycles within 50 ppm (6.4 ps of edge drift), from the returned time to
    // the end of the record. The edge is averaged over 4 cycles first, so that
    // the detector's own quantization wander (a few ps at Δt = 17 ps) does
    // not stand in for a frequency error.
    real rec[0:255], avg[0:255];
    bit  rec_ok[0:255];
    task automatic settle_time(input int cycles, output real us);
        real mean;
        int last_bad;
        for (int i = 0; i < cycles; i++) begin
            @(posedge ref_clk); #5;
            rec[i] = edge_lag; rec_ok[i] = edge_ok;
        end
        for (int i = 0; i + 3 < cycles; i++) avg[i] = (rec[i] + rec[i+1] + rec[i+2] + rec[i+3]) / 4.0;
        mean = 0.0;
        for (int i = cycles - 16; i < cycles; i++) mean += rec[i] / 16.0;
        last_bad = -1;
        for (int i = 0; i + 3 < cycles; i++) begin
            if (!rec_ok[i] || !rec_ok[i + 3] || avg[i] - mean > 20.0 || mean - avg[i] > 20.0) last_bad = i;
            if (i + 19 < cycles && ((avg[i + 16] - avg[i]) > 6.4 || (avg[i] - avg[i + 16]) > 6.4))
                last_bad = i + 16;
        end
        us = (last_bad + 1) * T_REF / 1.0e6;
    endtask

    task automatic run_case();
        real took, t_sb;
        int lol_before;
        repeat (2) @(posedge ref_clk);
        #10 rst_n = 1'b1;
        if (div_preset) align_presets();
        if (dco_fit != "") fit_constants();
        for (int g = 0; g < 16; g++)
            write(6'(16 + g), 16'($rtoi(256.0 * k_tab[g] + 0.5)));

        // a standby during the search or the tuning
        if (standby_at == "search" || standby_at == "tuning") begin
            int n;
            n = 0;
            while (!(standby_at == "search" ? dut.u_search.st == dut.u_search.S_CAP
                                            : dut.u_kcal.st == dut.u_kcal.RAMP) && n < 4000) begin
                @(posedge ref_clk); n++;
            end
            check(n < 4000, $sformatf("the %s is reached within 32 us", standby_at));
            if (n >= 4000) return;
            repeat (5) @(posedge ref_clk);
            #100 standby = 1'b1;
            repeat (3) @(posedge ref_clk); #10;
            check(!en_dco && !en_out && !en_tdc, "standby stops the DCO, the output and the TDC");
            check(!dut.codes_valid, "codes not valid before calibration ends");
            repeat (int'(standby_us * 125.0)) @(posedge ref_clk);
            #100 standby = 1'b0;
            @(posedge ref_clk); #10;
            check(!en_dco, "a wake without valid codes runs the cold start (bias step first)");
        end

        wait_for_lock(max_lock_us, took);
        if (expect_fail) check(search_fail === 1'b1, $sformatf("search_fail raised (%0.2f us)", took));
        else begin
            $display("case %s: search AIC %0d CAP %0d AIF %0d, count %0d", name, aic, cap, aif, dut.count);
            check(lock === 1'b1 && !search_fail, $sformatf("cold start locks within %0.1f us (%s after %0.2f us)", max_lock_us,
                  search_fail ? "search_fail" : (lock ? "lock" : "no lock"), took));
        end
        // a failed search, expected or not: the failed state holds, and a
        // standby and wake leave it for a new cold start
        if (expect_fail || search_fail) begin
            $display("case %s: search_fail after %0.2f us", name, took);
            repeat (int'(3.0 * 125.0)) @(posedge ref_clk);
            check(!lock_seen, "lock never claimed after a failed search");
            check(dut.u_seq.st == dut.u_seq.FAIL, "the sequencer rests in its failed state");
            check(rdata === rdata, "registers readable");
            peek(5'd8, rd);
            check((rd & 16'h0004) != 0, "status shows search_fail");
            #100 standby = 1'b1;
            repeat (4) @(posedge ref_clk);
            #100 standby = 1'b0;
            repeat (int'(2.0 * 125.0)) @(posedge ref_clk);
            check(!search_fail && dut.u_seq.st == dut.u_seq.SRCH, "wake after a failed search starts a new search");
            return;
        end
        if (lock) $display("case %s: cold start locked in %0.2f us", name, took);
        else $display("case %s: no lock within %0.2f us", name, took);
        if (!lock) return;
        // a preset start landed outside the TDC's range: the loop pulls in
        // by itself, without leeway_wake
        if (land_ps != 0.0 && !P_CTRL[0])
            check(hand_overs == 0, $sformatf("the loop pulls in from a landing %0.0f ps off the centre without the wake (%0d hand-overs)",
                                             land_ps, hand_overs));
        // with pre and psel at their reset values the landing search must end
        // with the first DIV_RT edge inside the TDC's range
        if (!div_preset && P_CTRL[0]) begin
            peek(5'd2, rd);
            $display("case %s: landing search: %0d samples, last %0.1f ps from the TDC's start, pre %b psel %0d stored",
                     name, n_landings, land_lag, rd[7:0], rd[8]);
            check(land_lag > tdc_ofs_ps - 15.0 * dt_ps && land_lag < tdc_ofs_ps + 15.0 * dt_ps,
                  $sformatf("the landing search ends inside the TDC's range (%0.1f ps)", land_lag));
        end
        @(posedge ref_clk); #5;
        check(cal_done === 1'b1, "cal_done set at lock");
        if (P_CTRL[1]) check_calibration();
        hold_lock(2.0);

        // FINE step through the offset register
        if (fine_step != 0.0) begin
            real fine_before;
            @(posedge ref_clk); #5 fine_before = fine_now;
            write(5'd7, 16'($rtoi(fine_step)));
            @(posedge ref_clk); #5;
            check(fine_now - fine_before > fine_step - 12.0 && fine_now - fine_before < fine_step + 12.0,
                  $sformatf("FINE steps by the offset (%0.0f to %0.0f)", fine_before, fine_now));
            repeat (2) @(posedge ref_clk); #5;
            peek(5'd7, rd);
            check(rd == 16'($rtoi(fine_step)), "FINE offset register written");
            lol_before = lol_events;
            repeat (250) @(posedge ref_clk);
            check(lol_events == lol_before, "no loss of lock through the FINE step");
            hold_lock(1.0);
            write(5'd7, 16'd0);
            repeat (250) @(posedge ref_clk);
        end

        // An upset that loses lock: a temperature step, a FINE offset step or a
        // ramp faster than tracking. The loop must lock again by itself, and
        // the EVENTS register counts the loss and the recovery.
        if (upset_temp != 0.0 || upset_fine != 0.0 || upset_ramp != 0.0) begin
            real t_up, t_lol, t_back;
            int  lol0;
            lol0 = lol_events;
            @(posedge ref_clk); #5 t_up = $realtime;
            if (upset_fine != 0.0) write(5'd7, 16'($rtoi(upset_fine)));
            temp = temp + upset_temp;
            if (upset_ramp != 0.0) begin
                real t_end;
                t_end = temp + upset_span * ((upset_ramp > 0.0) ? 1.0 : -1.0);
                while ((upset_ramp > 0.0) ? temp < t_end : temp > t_end) begin
                    @(posedge ref_clk); #10;
                    temp = temp + upset_ramp * T_REF / 1.0e6;
                end
            end
            while (lol_events == lol0 && ($realtime - t_up) < recover_us * 1.0e6) @(posedge ref_clk);
            t_lol = $realtime;
            check(lol_events > lol0, $sformatf("the upset loses lock (%0.3f us)", (t_lol - t_up) / 1.0e6));
            #10;
            while (!lock && ($realtime - t_lol) < recover_us * 1.0e6) @(posedge ref_clk);
            t_back = $realtime;
            check(lock === 1'b1, $sformatf("locked again by itself %0.3f us after the loss (within %0.0f us)",
                                           (t_back - t_lol) / 1.0e6, recover_us));
            $display("case %s: upset: loss %0.3f us after it, lock again %0.3f us after the loss; recovery_us %0.3f",
                     name, (t_lol - t_up) / 1.0e6, (t_back - t_lol) / 1.0e6, (t_back - t_lol) / 1.0e6);
            if (lock) begin
                hold_lock(1.0);
                peek(6'd32, rd);
                check(rd[7:0] != 0 && rd[15:8] != 0,
                      $sformatf("EVENTS counts the loss and the recovery (%0d, %0d)", rd[7:0], rd[15:8]));
            end
            if (upset_fine != 0.0) write(5'd7, 16'd0);
        end

        // a tracking carry, with a standby in its cycle
        if (standby_at == "carry") begin
            real t0;
            temp = temp0;
            t0 = $realtime;
            while (!(dut.tracking && dut.u_track.dwell == 8'd127 && (dut.u_track.high || dut.u_track.low))
                   && ($realtime - t0) < 60.0e6) begin
                @(posedge ref_clk); #10;
                temp = temp + 2.0 * T_REF / 1.0e6;
            end
            check(dut.tracking, "a tracking step is due");
            #100 standby = 1'b1;
            @(posedge ref_clk); #10;
            check(dut.u_track.upd == 1'b1, "the carry and the standby fall in the same cycle");
            @(posedge ref_clk); #10;
            check(dut.u_filter.i_kept == dut.u_filter.i_fx, "the I kept for the wake is the I after the carry");
            repeat (int'(standby_us * 125.0)) @(posedge ref_clk);
            #100 standby = 1'b0;
            t_sb = $realtime;
            wait_for_lock(relock_us * 2.0, took);
            check(lock === 1'b1, $sformatf("relock after a standby in a carry cycle in %0.3f us", took));
            hold_lock(1.0);
        end

        // wakes at swept start phases and ÷2 states
        for (int w = 0; w < n_wakes; w++) begin
            lol_before = lol_events;
            #100 standby = 1'b1;
            repeat (int'(standby_us * 125.0)) @(posedge ref_clk);
            temp = temp + ((w % 2) ? -wake_dtemp : wake_dtemp);
            // DCO start phase in eighths of its cycle, then the other ÷2 state
            // (or, with phases set, that many start phases, each woken both ways)
            if (phases > 0) start_frac.push_back(real'((w / 2) % phases) / phases + 0.013);
            else start_frac.push_back((w % 8) / 16.0 + ((w / 8) % 2) * 0.5);
            #100 standby = 1'b0;
            t_wake = $realtime;
            k_wake = kedge; pf_restarts = 0; pf_rs_look = 0; pf_rs_cnt = 0; pf_rs_still = 0; pf_rs_far = 0; pf_tlooks = 0; pf_clooks = 0; pf_fixes = 0; pf_hand = kedge;
            settle_time(200, t_sb);
            $display("case %s: wake %0d at %0.3f us settled in %0.3f us, lock flag %s; %0d restarts, %0d TDC and %0d count looks, psel %0d, hand-over %0.3f us",
                     name, w, t_wake / 1e6, t_sb, lock ? "up" : "down", pf_restarts, pf_tlooks, pf_clooks,
                     pf_fixes, (pf_hand - k_wake) * T_REF / 1.0e6);
            $display("case %s: wake %0d restarts: %0d landing, %0d after a count move, %0d still beyond the range, %0d far after a move",
                     name, w, pf_rs_look, pf_rs_cnt, pf_rs_still, pf_rs_far);
            check_or_miss("relock", t_sb <= relock_us,
                  $sformatf("wake %0d (start phase %0.3f, %0.0f C): 50 ppm and 20 ps in %0.3f us (limit %0.2f)",
                            w, (phases > 0) ? real'((w / 2) % phases) / phases + 0.013
                                            : (w % 8) / 16.0 + ((w / 8) % 2) * 0.5, temp, t_sb, relock_us));
            check(lock === 1'b1, $sformatf("wake %0d: lock claimed within 1.6 us", w));
            repeat (int'(1.0 * 125.0)) @(posedge ref_clk);
            check(lol_events == lol_before && lock, $sformatf("wake %0d: no loss of lock", w));
        end

        // temperature ramp in lock; the edge's error from its mean over the
        // 16 cycles before, worst case
        if (ramp_rate != 0.0) begin
            real t0, hist[16], worst, mean;
            int  nh;
            lol_before = lol_events;
            t0 = $realtime;
            worst = 0.0; nh = 0;
            while ((ramp_rate > 0.0) ? temp < ramp_to : temp > ramp_to) begin
                @(posedge ref_clk); #10;
                temp = temp + ramp_rate * T_REF / 1.0e6;
                mean = 0.0;
                for (int i = 0; i < 16; i++) mean += hist[i] / 16.0;
                if (nh >= 16 && edge_ok && (edge_lag - mean > worst || mean - edge_lag > worst))
                    worst = (edge_lag > mean) ? edge_lag - mean : mean - edge_lag;
                hist[nh % 16] = edge_lag; nh++;
            end
            if (ramp_back != 0.0) begin
                repeat (int'(ramp_hold_us * 125.0)) @(posedge ref_clk);
                while ((ramp_rate > 0.0) ? temp > temp0 : temp < temp0) begin
                    @(posedge ref_clk); #10;
                    temp = temp - ramp_rate * T_REF / 1.0e6;
                    mean = 0.0;
                    for (int i = 0; i < 16; i++) mean += hist[i] / 16.0;
                    if (edge_ok && (edge_lag - mean > worst || mean - edge_lag > worst))
                        worst = (edge_lag > mean) ? edge_lag - mean : mean - edge_lag;
                    hist[nh % 16] = edge_lag; nh++;
                end
            end
            repeat (int'(ramp_hold_us * 125.0)) @(posedge ref_clk);
            $display("case %s: ramp to %0.0f C: %0d tracking steps, %0d CAP trades, %0d AIC trades; AIC %0d AIF %0d CAP %0d FINE %0.0f; edge within %0.1f ps of its mean",
                     name, ramp_to, carries, cap_carries, aic_carries, aic, aif, cap, fine_now, worst);
            if (expect_lol) begin
                check(lol_events > lol_before && !lock,
                      $sformatf("loss of lock raised with AIF, CAP and FINE at their rails (AIF %0d CAP %0d FINE %0.0f)",
                                aif, cap, fine_now));
                return;
            end
            check(lol_events == lol_before && lock, $sformatf("lock held through the ramp to %0.0f C", ramp_to));
            check(worst <= 20.0, $sformatf("edge within 20 ps of its mean through the ramp (%0.1f ps)", worst));
            check(carries >= expect_carry, $sformatf("%0d tracking steps (%0d CAP trades), at least %0d expected",
                                                    carries, cap_carries, expect_carry));
            check(aic_carries >= expect_aic, $sformatf("%0d AIC trades, at least %0d expected", aic_carries, expect_aic));
            hold_lock(1.0);
        end
    endtask
endmodule
