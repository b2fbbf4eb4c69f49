// Calibration after the first lock, and the frequency step of a wake. With I
// held at GCB 0, a -16/+16/-16 LSB FINE ramp and a least-squares fit of the TDC
// error give G0, from which s and GCB are chosen and then verified by a second
// ramp. The AIF step A and the residual r = nA - C of trading one CAP code for
// n AIF codes come from TDC slopes with FINE held, and re-centring moves
// round((I - 128)/A) AIF codes out of I. On a wake a short slope with FINE held
// moves AIF, CAP and I most of the way, a second look with FINE offset by a
// known X (pulling the phase toward the centre) measures the rest, and a FINE
// pulse sized from the fitted phase lands the edge in the centre as the loop
// takes over.
`timescale 1ps/1ps
module leeway_kcal #(
    parameter logic [15:0] P_G = 16'd14156,   // G, Q20, until measured
    parameter logic [11:0] P_A = 12'd768,     // A, Q4
    parameter logic [15:0] P_C = 16'd3280     // C, Q4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start_cal,
    input  logic               start_wake,
    input  logic               abort,
    input  logic signed [9:0]  e16,
    input  logic               sat,
    input  logic               locked,       // lock detector (cleared through lock_clear)
    input  logic [4:0]         cap,
    input  logic [2:0]         aif,
    input  logic [3:0]         gcb,
    input  logic signed [2:0]  s,
    input  logic [2:0]         n,
    input  logic [15:0]        gstar,        // Q20
    input  logic [159:0]       ktab,         // k(GCB), Q8, 10 bits each
    input  logic [3:0]         wake_n,
    input  logic               wake_begin,   // a wake with valid codes starts
    input  logic               pull_in,      // start the look with FINE pulled toward the range
    input  logic               fix_ok,       // a psel switch can bring a saturated phase back
    input  logic [15:0]        i_acc,        // I, 8.8
    input  logic               upd_steps,    // tracking's own A, C and r
    input  logic [11:0]        a_new,
    input  logic [15:0]        c_new,
    input  logic signed [13:0] r_new,
    output logic               force_fine,
    output logic signed [7:0]  force_ofs,
    output logic               lock_clear,
    output logic               mask,         // loss of lock masked
    output logic               upd,
    output logic [4:0]         cap_o,
    output logic [2:0]         aif_o,
    output logic [3:0]         gcb_o,
    output logic signed [2:0]  s_o,
    output logic               i_move,
    output logic signed [19:0] i_delta,
    output logic               done,
    output logic               again,        // the wake needs another look after a restart
    output logic               none,         // ... and found no sample in range
    output logic [15:0]        g0,
    output logic [15:0]        g,
    output logic [11:0]        a,
    output logic [15:0]        c,
    output logic signed [13:0] r
);
    typedef enum logic [4:0] {
        IDLE, GCB0, WAIT, RAMP, FIT1, FIT2, FIT3, FIT4, FIT5, RDIV, SEL, SETG, CHECK, KDIV, GMUL, INV,
        INVW, STEP, SDIV, RECEN, RT1, RT2, FIN, CDONE, WMEAS, WCALC, WMUL, WPULSE
    } state_t;
    state_t st, after_wait;

    logic [9:0]  cnt;
    logic        verify, recomputed, wake_mode, step_c;
    logic [15:0] g1, ginv;
    logic [4:0]  cap_base;
    logic [2:0]  aif_base;
    logic signed [1:0] step_dir;

    // error in range for a fit: |e| <= 13, not saturated
    logic usable;
    assign usable = !sat && (e16 >= -10'sd208) && (e16 <= 10'sd208);

    // A wake's slope takes samples to |e| <= 14: every dither code still
    // leaves such a sample unsaturated, so it is not biased.
    logic wusable;
    assign wusable = !sat && (e16 >= -10'sd224) && (e16 <= 10'sd224);

    // FINE offset in ramp cycle cnt. ucum is the offset (in 16 LSB, sign
    // flipped) summed over the cycles that the sample read at this edge has
    // seen. The verifying ramp at s >= 0 (G at G* or below) steps 32 LSB, for
    // about the same swing of the TDC error as the first ramp at G*.
    logic signed [6:0] ramp_ofs;
    logic signed [6:0] ucum, ramp_unit;
    assign ramp_unit = (verify && s >= 0) ? 7'sd2 : 7'sd1;
    assign ramp_ofs  = ((cnt < 10'd12 || cnt >= 10'd36) ? -7'sd16 : 7'sd16) * ((verify && s >= 0) ? 7'sd2 : 7'sd1);

    // least-squares fit
    logic               ls_clear, ls_add, ls_first, ls_calc;
    logic signed [6:0]  ls_k, ls_x;
    logic [5:0]         ls_n;
    logic signed [61:0] num3;
    logic signed [57:0] den3;
    logic signed [31:0] num2;
    logic signed [16:0] sum_e;
    leeway_lsfit u_fit (
        .clk(clk), .rst_n(rst_n), .clear(ls_clear), .add(ls_add), .first(ls_first), .k(ls_k), .x(ls_x),
        .e(e16), .calc(ls_calc), .n(ls_n), .num3(num3), .den3(den3), .num2(num2),
        .sum_e(sum_e));
    logic [50:0] num_mag;
    logic [47:0] den_mag;
    assign num_mag = (num3 < 0) ? ((-num3 > 62'sh7_FFFF_FFFF_FFFF) ? '1 : 51'(-num3))
                                : (( num3 > 62'sh7_FFFF_FFFF_FFFF) ? '1 : 51'(num3));
    assign den_mag = (den3 <= 0) ? 48'd0 : (den3 > 58'sh7FFF_FFFF_FFFF) ? '1 : 48'(den3);

    // shared divider
    logic        dv_start, dv_done;
    logic [63:0] dv_num;
    logic [47:0] dv_den;
    logic [16:0] dv_q;
    leeway_div #(.NW(64), .DW(48), .QW(17)) u_div (
        .clk(clk), .rst_n(rst_n), .start(dv_start), .dividend(dv_num), .divisor(dv_den),
        .done(dv_done), .quotient(dv_q));
    logic [15:0] dv_q16;
    assign dv_q16 = (dv_q > 17'hFFFF) ? 16'hFFFF : (dv_q == '0) ? 16'd1 : dv_q[15:0];

    // s from G0: the largest s in -3..3 with G0·2^s <= G*
    function automatic logic [22:0] scaled(input logic [15:0] v, input logic signed [2:0] sh);
        if (sh >= 0) return 23'(v) << sh;
        else         return 23'(v) >> (-sh);
    endfunction
    logic [15:0]       gsel;
    logic signed [2:0] s_pick;
    always_comb begin
        s_pick = -3'sd3;
        for (int k = -3; k <= 3; k++)
            if (scaled(gsel, 3'(k)) <= 23'(gstar)) s_pick = 3'(k);
    end
    logic [9:0] k_of [16];
    always_comb for (int i = 0; i < 16; i++) k_of[i] = ktab[10*i +: 10];
    logic [32:0] prod, tgt, err_now, err_best;
    logic [3:0]  gidx, gbest;
    assign prod    = 33'(scaled(gsel, s_o)) * 33'(k_of[gidx]);
    assign tgt     = 33'(gstar) << 8;
    assign err_now = (prod > tgt) ? prod - tgt : tgt - prod;

    // Verification: |G1·2^s - G*| <= 6/128 G* (4.7 %). The second ramp reads G
    // to about 3 %, so a wider band let a choice 10 % off pass.
    logic [22:0] g1s;
    logic [23:0] g_err;
    logic        g_ok;
    assign g1s   = scaled(g1, s);
    assign g_err = (24'(g1s) > 24'(gstar)) ? 24'(g1s) - 24'(gstar) : 24'(gstar) - 24'(g1s);
    assign g_ok  = (31'(g_err) << 7) <= 31'(gstar) * 31'd6;

    // step patterns: AIF offset (A) or trade on (r) in pattern cycle i
    function automatic logic signed [1:0] pat(input logic [9:0] i);
        if (!step_c) return (i < 10'd8 || (i >= 10'd24 && i < 10'd32)) ? 2'sd1
                          : (i < 10'd24) ? -2'sd1 : 2'sd0;
        else         return (i >= 10'd8 && i < 10'd24) ? 2'sd1 : 2'sd0;
    endfunction
    logic [4:0] step_cap, cap_ref;
    logic [2:0] step_aif, aif_ref;
    logic signed [1:0] p_now;
    always_comb begin
        cap_ref = (cnt == 10'd0) ? cap : cap_base;
        aif_ref = (cnt == 10'd0) ? aif : aif_base;
        p_now   = pat(cnt);
        step_cap = cap_ref;
        step_aif = aif_ref;
        if (!step_c) begin
            step_aif = 3'($signed({1'b0, aif_ref}) + 4'(p_now));
        end else if (p_now != 2'sd0) begin
            if (4'(aif_ref) + 4'(n) <= 4'd7 && cap_ref != 5'd31) begin
                step_cap = cap_ref + 5'd1; step_aif = aif_ref + n;
            end else if (aif_ref >= n && cap_ref != 5'd0) begin
                step_cap = cap_ref - 5'd1; step_aif = aif_ref - n;
            end
        end
    end

    // step measurements: |num3|·(1/G)/256 / den3, Q4; the sign says which way
    logic        num_neg;
    logic [19:0] q_mag;
    assign q_mag = {3'b0, dv_q};

    // retune: D into AIF (and one CAP trade), I keeps x - change
    logic signed [19:0] rt_d, rt_x, rt_d2, rt_ex;
    logic signed [4:0]  rt_q;
    logic [4:0]         rt_cap;
    logic signed [5:0]  rt_base, rt_from, rt_a1;
    logic [2:0]         rt_anew;
    logic signed [19:0] rt_change;
    // Wake looks: the first takes N_FIRST samples with FINE held at I, the
    // later ones wake_n samples with FINE held at I + X; a later look with
    // N_GOOD samples or more, or the LOOK_MAX-th, is the last.
    localparam logic [5:0] N_FIRST  = 6'd4;
    localparam logic [5:0] N_GOOD   = 6'd8;
    localparam logic [1:0] LOOK_MAX = 2'd2;
    logic signed [63:0] wake_prod;
    logic signed [56:0] slope_q;
    logic signed [19:0] wake_df;
    assign wake_df = (wake_prod >>> 32 > 64'sd262143)  ?  20'sd262143
                   : (wake_prod >>> 32 < -64'sd262143) ? -20'sd262143 : 20'(wake_prod >>> 32);

    // a wake's ΔF (plus the X it was measured with) goes straight into the retune
    logic signed [19:0] rt_din, rt_xin;
    logic signed [7:0]  xofs, x_now;
    assign rt_din = wake_mode ? wake_df + (20'(xofs) <<< 4) : rt_d;
    assign rt_xin = wake_mode ? rt_din : rt_x;
    leeway_retune u_rt (.d((st == RT2) ? rt_d2 : rt_din), .a(a), .q(rt_q));
    always_comb begin
        rt_from   = (st == RT2) ? rt_base : $signed({3'b0, aif});
        rt_a1     = rt_from + 6'(rt_q);
        rt_anew   = (rt_a1 < 0) ? 3'd0 : (rt_a1 > 6'sd7) ? 3'd7 : 3'(rt_a1);
        rt_change = ((st == RT2) ? rt_ex : 20'sd0)
                  + 20'($signed({1'b0, a})) * 20'($signed({3'b0, rt_anew}) - rt_from);
    end

    // wake: 1 / (n·Σk² - (Σk)²) for n consecutive k, Q24
    function automatic logic [24:0] inv_den(input logic [5:0] m);
        case (m)
            6'd2: return 25'd16777216;
            6'd3: return 25'd2796203;
            6'd4: return 25'd838861;
            6'd5: return 25'd335544;
            6'd6: return 25'd159783;
            6'd7: return 25'd85598;
            6'd8: return 25'd49932;
            6'd9: return 25'd31069;
            6'd10: return 25'd20336;
            6'd11: return 25'd13865;
            6'd12: return 25'd9777;
            6'd13: return 25'd7091;
            6'd14: return 25'd5268;
            6'd15: return 25'd3995;
            6'd16: return 25'd3084;
            6'd17: return 25'd2419;
            6'd18: return 25'd1924;
            6'd19: return 25'd1549;
            6'd20: return 25'd1261;
            6'd21: return 25'd1038;
            6'd22: return 25'd861;
            6'd23: return 25'd721;
            default: return 25'd608;
        endcase
    endfunction

    // A look ends after its samples, at the first sample out of range, or with
    // no sample in range 4 cycles after its start (6 when FINE pulls the phase
    // in, 12 for a later look).
    logic [1:0]         look, skip;
    logic               quiet, seen;
    logic               final_look;
    logic [5:0]         n_look;
    logic               look_end;
    assign n_look   = (look == 2'd0) ? N_FIRST : quiet ? 6'(wake_n) + 6'd4 : 6'(wake_n);
    assign look_end = (st == WMEAS) && skip == 2'd0
                   && ((!wusable && ls_n != 6'd0) || ls_n == n_look
                       || (cnt >= ((look != 2'd0) ? 10'd12 : pull_in ? 10'd6 : 10'd4) && ls_n == 6'd0));

    // 1/m, Q12
    function automatic logic [12:0] recip(input logic [5:0] m);
        case (m)
            6'd2: return 13'd2048;
            6'd3: return 13'd1365;
            6'd4: return 13'd1024;
            6'd5: return 13'd819;
            6'd6: return 13'd683;
            6'd7: return 13'd585;
            6'd8: return 13'd512;
            6'd9: return 13'd455;
            6'd10: return 13'd410;
            6'd11: return 13'd372;
            6'd12: return 13'd341;
            6'd13: return 13'd315;
            6'd14: return 13'd293;
            6'd15: return 13'd273;
            6'd16: return 13'd256;
            6'd17: return 13'd241;
            6'd18: return 13'd228;
            6'd19: return 13'd216;
            6'd20: return 13'd205;
            6'd21: return 13'd195;
            6'd22: return 13'd186;
            6'd23: return 13'd178;
            default: return 13'd171;
        endcase
    endfunction
    // The phase where a move acts: the fitted line at the last sample,
    // mean(e) + slope·(n - 1)/2, carried on for the six cycles from that
    // sample's DIV_RT edge to the last one before the move.
    logic signed [15:0] e_move;
    logic signed [31:0] e_mean;
    logic signed [63:0] e_run;
    assign e_mean = (32'(sum_e) * 32'($signed({1'b0, recip(ls_n)}))) >>> 12;
    assign e_run  = (64'(slope_q) * 64'($signed({1'b0, ls_n}) + 64'sd11)) >>> 25;

    // After a move the next look goes on without a restart when the phase is
    // within 11 TDC steps of the centre.
    logic go_on;
    assign go_on = usable && e_move <= 16'sd176 && e_move >= -16'sd176;
    // X = e·(1/G)·k / 2^sh LSB, within ±127
    function automatic logic signed [7:0] pull(input logic signed [15:0] e, input logic [15:0] gi,
                                               input logic [12:0] k, input logic [4:0] sh);
        logic signed [55:0] x;
        x = (56'(e) * 56'($signed({1'b0, gi})) * 56'($signed({1'b0, k}))) >>> sh;
        return (x > 56'sd127) ? 8'sd127 : (x < -56'sd127) ? -8'sd127 : 8'(x);
    endfunction
    // A first look under 0.3 TDC step a cycle moves no code (quiet), and its
    // later look is wake_n + 4 samples long; if that reads under 0.08 step a
    // cycle the stored I is kept. At the storing temperature the stored I is
    // exact, and a noisy move of I would take the slow integral path to undo.
    logic [19:0] dead_q4, quiet_q4, rt_mag;
    logic        quiet_now;
    assign dead_q4    = 20'((32'(ginv) * 32'd41) >> 13);
    assign rt_mag     = rt_din[19] ? 20'(-rt_din) : 20'(rt_din);
    assign quiet_q4   = 20'((32'(ginv) * 32'd77) >> 12);
    assign quiet_now  = rt_mag < quiet_q4;
    // X = e·(1/G)/(n + 5) moves a phase e to the centre by the end of a look of
    // n samples (one skipped sample, n, four to compute the move).
    logic [12:0] look_k;
    assign look_k = recip(6'(wake_n) + ((look == 2'd0 ? quiet_now : quiet) ? 6'd9 : 6'd5));
    // After the last move FINE is offset by e·(1/G)/m for the shortest m of
    // 2, 4, 8 or 16 cycles that keeps it within ±127, so the edge reaches the
    // centre as the loop starts.
    logic [4:0] pulse_sh;
    logic [9:0] pulse_len;
    logic signed [7:0] x_pulse;
    always_comb begin
        pulse_sh = 5'd16; pulse_len = 10'd16;
        for (int m = 3; m >= 1; m--)
            if (pull(e_move, ginv, 13'd1, 5'(12 + m)) != 8'sd127 && pull(e_move, ginv, 13'd1, 5'(12 + m)) != -8'sd127) begin
                pulse_sh = 5'(12 + m); pulse_len = 10'd1 << m;
            end
        x_pulse = pull(e_move, ginv, 13'd1, pulse_sh);
    end

    logic rt_trade, wake_move, hold_codes;
    assign hold_codes = wake_mode && (look == 2'd0 ? quiet_now : quiet && rt_mag < dead_q4);
    assign rt_trade   = (rt_a1 > 6'sd7 && cap != 5'd0 || rt_a1 < 0 && cap != 5'd31)
                     && (!wake_mode || look == 2'd0) && !hold_codes;
    assign wake_move = wake_mode && ((st == RT1 && !rt_trade) || st == RT2);
    // X on this edge: set at a landing, and on the edge after a move (the edge
    // on which the move takes effect). A first look that starts pulled in
    // (both retiming edges saturate) offsets FINE by 63 LSB toward the range.
    logic signed [7:0] x_pend;
    logic              x_load;
    always_comb begin
        x_now = x_load ? x_pend : xofs;
        if (st == IDLE && start_wake)
            x_now = (look != 2'd0) ? pull(16'(e16), ginv, look_k, 5'd24)
                  : !pull_in ? 8'sd0 : (e16 > 0) ? 8'sd63 : -8'sd63;
        else if (st == WPULSE && cnt >= pulse_len)
            x_now = 8'sd0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; after_wait <= IDLE; cnt <= '0; verify <= 1'b0; recomputed <= 1'b0;
            wake_mode <= 1'b0; step_c <= 1'b0; g0 <= P_G; g1 <= P_G; g <= P_G;
            ginv <= 16'd18962; a <= P_A; c <= P_C;
            r <= 14'($signed(32'(4 * 32'(P_A)) - 32'(P_C)));
            cap_base <= '0; aif_base <= '0; step_dir <= 2'sd1;
            ucum <= '0; gsel <= P_G; gidx <= '0; gbest <= '0; err_best <= '1;
            upd <= 1'b0; cap_o <= '0; aif_o <= '0; gcb_o <= '0; s_o <= '0;
            i_move <= 1'b0; i_delta <= '0; lock_clear <= 1'b0; done <= 1'b0;
            dv_start <= 1'b0; dv_num <= '0; dv_den <= '0; ls_clear <= 1'b0; ls_calc <= 1'b0;
            rt_d <= '0; rt_x <= '0; rt_d2 <= '0; rt_ex <= '0; rt_cap <= '0; rt_base <= '0;
            wake_prod <= '0; slope_q <= '0; num_neg <= 1'b0; again <= 1'b0; none <= 1'b0;
            skip <= '0; look <= '0; final_look <= 1'b0; xofs <= '0; e_move <= '0;
            x_pend <= '0; x_load <= 1'b0; quiet <= 1'b0; seen <= 1'b0;
        end else begin
            upd <= 1'b0; i_move <= 1'b0; lock_clear <= 1'b0; done <= 1'b0;
            dv_start <= 1'b0; ls_clear <= 1'b0; ls_calc <= 1'b0;
            // tracking's updates come only in lock, when no measurement runs
            if (upd_steps) begin a <= a_new; c <= c_new; r <= r_new; end
            xofs <= x_now;
            if (wake_begin) begin look <= '0; quiet <= 1'b0; end
            x_load <= wake_move;
            x_pend <= final_look ? x_pulse : go_on ? pull(e_move, ginv, look_k, 5'd24) : 8'sd0;
            if (abort) begin
                // a measurement step is undone; settled choices stay
                xofs <= '0; x_load <= 1'b0;
                if (st == STEP) begin
                    upd <= 1'b1; cap_o <= cap_base; aif_o <= aif_base; gcb_o <= gcb; s_o <= s;
                end
                st <= IDLE;
            end else case (st)
                IDLE: begin
                    cap_o <= cap; aif_o <= aif; gcb_o <= gcb; s_o <= s;
                    if (start_cal) begin
                        verify <= 1'b0; recomputed <= 1'b0; wake_mode <= 1'b0;
                        st <= GCB0;
                    end else if (start_wake) begin
                        wake_mode <= 1'b1; cnt <= 10'd1; skip <= '0; seen <= !sat;
                        if (look != 2'd0) begin
                            cnt <= '0; skip <= 2'd1;
                        end
                        st <= WMEAS;
                    end
                end

                // the first ramp runs at GCB 0
                GCB0: begin
                    cnt <= '0; ucum <= '0; ls_clear <= 1'b1;
                    if (gcb != 4'd0) begin
                        upd <= 1'b1; gcb_o <= 4'd0; cap_o <= cap; aif_o <= aif; s_o <= s;
                        lock_clear <= 1'b1; after_wait <= RAMP; st <= WAIT;
                    end else st <= RAMP;
                end

                // wait for the lock detector after a change (or give up)
                WAIT: begin
                    cnt <= cnt + 10'd1;
                    if ((locked && cnt > 10'd1) || cnt == 10'd1023) begin
                        cnt <= '0; ucum <= '0; ls_clear <= 1'b1;
                        st <= after_wait;
                    end
                end

                // FINE offset ramp, 48 cycles; samples 1 ... 49
                RAMP: begin
                    cnt <= cnt + 10'd1;
                    if (cnt >= 10'd1)
                        ucum <= ucum + (((cnt - 10'd1) < 10'd12 || (cnt - 10'd1) >= 10'd36) ? ramp_unit : -ramp_unit);
                    if (cnt == 10'd49) st <= FIT1;
                end
                FIT1: begin ls_calc <= 1'b1; st <= FIT2; end
                FIT2: st <= FIT3;
                FIT3: st <= FIT4;
                FIT4: st <= FIT5;
                FIT5: begin
                    // G, Q20: num3 / den3 in 1/16 TDC step per 16 LSB-cycles
                    dv_num   <= (num3 <= 0) ? 64'd0 : 64'(num_mag) << 12;
                    dv_den   <= den_mag;
                    dv_start <= 1'b1;
                    st <= RDIV;
                end
                RDIV: if (dv_done) begin
                    if (verify) begin
                        g1 <= dv_q16; st <= CHECK;
                    end else begin
                        g0 <= dv_q16; gsel <= dv_q16; st <= SEL; cnt <= '0;
                    end
                end

                // s, then the GCB whose k brings G0·2^s·k nearest G*
                SEL: begin
                    if (cnt == 10'd0) begin
                        s_o <= s_pick; gidx <= '0; err_best <= '1; gbest <= '0;
                        cnt <= 10'd1;
                    end else begin
                        if (err_now < err_best) begin err_best <= err_now; gbest <= gidx; end
                        gidx <= gidx + 4'd1;
                        if (gidx == 4'd15) st <= SETG;
                    end
                end
                SETG: begin
                    upd <= 1'b1; gcb_o <= gbest; cap_o <= cap; aif_o <= aif;
                    lock_clear <= 1'b1; cnt <= '0;
                    if (!recomputed) begin verify <= 1'b1; after_wait <= RAMP; end
                    else after_wait <= GMUL;
                    st <= WAIT;
                end

                CHECK: begin
                    if (g_ok) begin
                        g <= g1; st <= INV;
                    end else begin
                        // recompute once from the verified gain: G0' = G1 / k(GCB)
                        recomputed <= 1'b1;
                        dv_num <= 64'(g1) << 8; dv_den <= 48'(k_of[gcb]); dv_start <= 1'b1;
                        st <= KDIV;
                    end
                end
                KDIV: if (dv_done) begin
                    gsel <= dv_q16; st <= SEL; cnt <= '0;
                end
                GMUL: begin
                    g <= 16'((32'(gsel) * 32'(k_of[gcb])) >> 8);
                    st <= INV;
                end

                // 1/G, Q8
                INV: begin
                    dv_num <= 64'd1 << 28; dv_den <= 48'(g); dv_start <= 1'b1;
                    st <= INVW;
                end
                INVW: if (dv_done) begin
                    ginv <= dv_q16; step_c <= 1'b0;
                    after_wait <= STEP; lock_clear <= 1'b1; cnt <= '0; st <= WAIT;
                    // the AIF pattern needs a code on either side
                    if (aif == 3'd0 || aif == 3'd7) begin
                        upd <= 1'b1; cap_o <= cap; gcb_o <= gcb; s_o <= s;
                        aif_o <= (aif == 3'd0) ? 3'd1 : 3'd6;
                    end
                end

                // A, FINE held: AIF +1, -1, +1 for 8, 16 and 8 cycles around a
                // code off the rails. r, FINE held: the CAP-for-n-AIF trade for
                // 16 cycles between 8 at the base codes.
                STEP: begin
                    cnt <= cnt + 10'd1;
                    if (cnt == 10'd0) begin
                        cap_base <= cap; aif_base <= aif;
                        if (!step_c) step_dir <= 2'sd1;
                        else if (4'(aif) + 4'(n) <= 4'd7 && cap != 5'd31) step_dir <= 2'sd1;
                        else if (aif >= n && cap != 5'd0) step_dir <= -2'sd1;
                        else step_dir <= 2'sd0;
                    end
                    if (cnt >= 10'd2) ucum <= ucum + 7'(pat(cnt - 10'd2));
                    if (cnt <= 10'd32) begin
                        upd <= 1'b1; gcb_o <= gcb; s_o <= s;
                        cap_o <= step_cap; aif_o <= step_aif;
                    end
                    if (cnt == 10'd34) begin
                        ls_calc <= 1'b1;
                        st <= SDIV;
                    end
                end
                SDIV: begin
                    cnt <= cnt + 10'd1;
                    if (cnt == 10'd38) begin
                        num_neg  <= num3 < 0;
                        dv_num   <= 64'((128'(num_mag) * 128'(ginv)) >> 8);
                        dv_den   <= den_mag;
                        dv_start <= (ls_n >= 6'd24) && (step_dir != 2'sd0) && (den_mag != '0);
                        if (!((ls_n >= 6'd24) && (step_dir != 2'sd0) && (den_mag != '0))) begin
                            step_c <= 1'b1; cnt <= '0; lock_clear <= 1'b1;
                            if (step_c) after_wait <= RECEN; else after_wait <= STEP;
                            st <= WAIT;
                        end
                    end
                    if (dv_done) begin
                        // A = -slope / G per AIF code; r = -slope / G per trade
                        if (!step_c) begin
                            if (num_neg && dv_q != '0)
                                a <= (dv_q > 17'd4095) ? 12'd4095 : dv_q[11:0];
                        end else begin
                            if (q_mag > 20'd8191) r <= (num_neg == (step_dir > 0)) ? 14'sd8191 : -14'sd8191;
                            else r <= (num_neg == (step_dir > 0)) ? 14'(q_mag) : -14'(q_mag);
                        end
                        step_c <= 1'b1; cnt <= '0; lock_clear <= 1'b1;
                        if (step_c) after_wait <= RECEN; else after_wait <= STEP;
                        st <= WAIT;
                    end
                end

                // re-centre: AIF by round((I - 128)/A), I by the same
                RECEN: begin
                    c <= 16'($signed(32'(n) * 32'(a)) - 32'(r));
                    rt_d <= 20'(($signed({4'b0, i_acc}) - 20'sd32768) >>> 4);
                    rt_x <= '0;
                    st <= RT1;
                end

                // retune, step 1: AIF alone, or one CAP trade (on a wake only in
                // the first look, so that a later look's few samples do not
                // move CAP)
                RT1: begin
                    rt_cap <= cap;
                    if (wake_mode && look == 2'd0) quiet <= quiet_now;
                    rt_x <= rt_xin;
                    if (rt_trade && rt_a1 > 6'sd7) begin
                        rt_cap <= cap - 5'd1; rt_ex <= -20'(r);
                        rt_d2 <= rt_din + 20'(r);
                        rt_base <= $signed({3'b0, aif}) - $signed({3'b0, n});
                        st <= RT2;
                    end else if (rt_trade) begin
                        rt_cap <= cap + 5'd1; rt_ex <= 20'(r);
                        rt_d2 <= rt_din - 20'(r);
                        rt_base <= $signed({3'b0, aif}) + $signed({3'b0, n});
                        st <= RT2;
                    end else begin
                        upd <= !hold_codes; cap_o <= cap; aif_o <= rt_anew; gcb_o <= gcb; s_o <= s;
                        i_move <= !hold_codes; i_delta <= (rt_xin - rt_change) <<< 4;
                        st <= FIN;
                        if (wake_mode) begin
                            // the end, or the next look, straight on or after a restart
                            if (final_look) begin
                                again <= 1'b0; cnt <= '0; st <= WPULSE;
                            end else begin
                                look <= look + 2'd1;
                                if (go_on) begin
                                    st <= WMEAS; skip <= 2'd1; cnt <= '0; ls_clear <= 1'b1; seen <= 1'b0;
                                end else begin
                                    done <= 1'b1; again <= 1'b1; st <= IDLE;
                                end
                            end
                        end
                    end
                end
                RT2: begin
                    upd <= 1'b1; cap_o <= rt_cap; aif_o <= rt_anew; gcb_o <= gcb; s_o <= s;
                    i_move <= 1'b1; i_delta <= (rt_x - rt_change) <<< 4;
                    st <= FIN;
                    if (wake_mode) begin
                            // the end, or the next look, straight on or after a restart
                            if (final_look) begin
                                again <= 1'b0; cnt <= '0; st <= WPULSE;
                            end else begin
                                look <= look + 2'd1;
                                if (go_on) begin
                                    st <= WMEAS; skip <= 2'd1; cnt <= '0; ls_clear <= 1'b1; seen <= 1'b0;
                                end else begin
                                    done <= 1'b1; again <= 1'b1; st <= IDLE;
                                end
                            end
                        end
                end
                FIN: begin
                    if (wake_mode) begin
                        done <= 1'b1; st <= IDLE;
                    end else begin
                        after_wait <= CDONE; lock_clear <= 1'b1; cnt <= '0;
                        st <= WAIT;
                    end
                end
                CDONE: begin
                    done <= 1'b1; st <= IDLE;
                end

                // wake: FINE held, the slope of the look's samples
                WMEAS: begin
                    if (skip != 2'd0) skip <= skip - 2'd1;
                    else begin
                        cnt <= cnt + 10'd1;
                        if (!sat) seen <= 1'b1;
                        if (look_end) st <= WCALC;
                    end
                end
                WCALC: begin
                    // slope, 1/16 TDC step a cycle, Q24
                    slope_q <= 57'(num2) * 57'($signed({1'b0, inv_den(ls_n)}));
                    // no slope: nothing in range, or one sample, with a phase that
                    // stays near or beyond the end of the range (a pull brings it
                    // in); a phase that left the TDC meanwhile is moving
                    none  <= (ls_n == 6'd0 && !(seen && sat)) || (ls_n == 6'd1 && !sat);
                    again <= 1'b1;
                    // two samples make a poor slope: a first look that a psel
                    // switch can extend starts again on the far side instead
                    if (ls_n >= 6'd3 || (ls_n == 6'd2 && !(look == 2'd0 && fix_ok))) st <= WMUL;
                    else begin done <= 1'b1; st <= IDLE; end
                end
                WMUL: begin
                    // ΔF, Q4 = slope · (1/G) / 2^32
                    wake_prod  <= 64'(slope_q) * 64'($signed({1'b0, ginv}));
                    final_look <= (look != 2'd0 && ls_n >= N_GOOD) || look == LOOK_MAX;
                    e_move <= 16'(e_mean + e_run);
                    st <= RT1;
                end
                WPULSE: begin
                    cnt <= cnt + 10'd1;
                    if (cnt >= pulse_len) begin
                        done <= 1'b1; st <= IDLE;
                    end
                end
                default: st <= IDLE;
            endcase
        end
    end

    // samples into the fits
    always_comb begin
        ls_add   = 1'b0;
        ls_first = 1'b0;
        ls_k     = '0;
        ls_x     = '0;
        case (st)
            IDLE:  begin
                       ls_first = start_wake;
                       ls_add   = start_wake && wusable && look == 2'd0;
                   end
            RAMP:  begin
                       ls_add = (cnt >= 10'd1) && usable;
                       ls_k = 7'(cnt) - 7'sd25; ls_x = ucum;
                   end
            STEP:  begin
                       ls_add = (cnt >= 10'd1) && usable;
                       ls_k = 7'(cnt) - 7'sd17;
                       ls_x = ucum;
                   end
            WMEAS: begin
                       ls_add = wusable && skip == 2'd0 && !look_end;
                       ls_k   = 7'(cnt);
                   end
            default: ;
        endcase
    end

    assign force_fine = (st == RAMP && cnt < 10'd48) || st == STEP
                     || st == WMEAS || st == WCALC || st == WMUL || st == WPULSE
                     || (wake_mode && (st == RT1 || st == RT2)) || (st == IDLE && start_wake);
    assign force_ofs  = (st == RAMP && cnt < 10'd48) ? 8'(ramp_ofs)
                      : ((st == IDLE && start_wake) || (wake_mode && (st == WMEAS || st == WCALC
                         || st == WMUL || st == RT1 || st == RT2 || st == WPULSE))) ? x_now : 8'sd0;
    assign mask       = (st != IDLE);
endmodule
