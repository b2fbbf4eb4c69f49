// Calibration after the first lock. With I held at GCB 0, a -16/+16/-16 LSB
// FINE ramp (64 LSB when G0 reads under 3/8 G*) and a least-squares fit of the
// TDC error give G0, from which s and GCB are chosen, and a second ramp in lock
// reads the gain on the codes that lock uses and sets GCB once more. The AIF
// step A and the trade residual r = nA - C come from TDC slopes with FINE
// held; an A beyond FINE's half range takes s one lower and twice the k, and
// re-centring moves round((I - 128)/A) AIF codes out of I.
`timescale 1ps/1ps
module leeway_kcal #(
    parameter logic [15:0] P_G = 16'd14156,   // G, Q20, until measured
    parameter logic [11:0] P_A = 12'd768,     // A, Q4
    parameter logic [15:0] P_C = 16'd3280     // C, Q4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start_cal,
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
    output logic [1:0]         gcb_rail,     // the in-lock gain wants a k below k(0) (01) or above k(15) (10)
    output logic [15:0]        g0,
    output logic [15:0]        g,
    output logic [15:0]        ginv,         // 1/G, Q8
    output logic [11:0]        a,
    output logic [15:0]        c,
    output logic signed [13:0] r
);
    typedef enum logic [4:0] {
        IDLE, GCB0, WAIT, RAMP, FIT1, FIT2, FIT3, FIT4, FIT5, RDIV, SEL, SETG, CHECK, KDIV, GMUL, INV,
        INVW, STEP, SDIV, RECEN, RT1, RT2, FIN, CDONE
    } state_t;
    state_t st, after_wait;

    logic [9:0]  cnt;
    logic        inlock, step_c;
    logic [15:0] g1;
    logic [4:0]  cap_base;
    logic [2:0]  aif_base;
    logic signed [1:0] step_dir;

    // error in range for a fit: |e| <= 13, not saturated
    logic usable;
    assign usable = !sat && (e16 >= -10'sd208) && (e16 <= 10'sd208);

    // FINE offset in ramp cycle cnt, dn LSB either way. rcum is the offset (in
    // steps, sign flipped) summed over the cycles that the sample read at this
    // edge has seen, and ucum the same for the step patterns. The first ramp
    // steps 16 LSB (64 when read again) down for 12 cycles, up for 24 and down
    // for 12: at 16 LSB a G0 of G*/4 moves the edge by only 0.6 of a step,
    // which the fit cannot read through the dither. The in-lock
    // ramp steps 16·2^s LSB (32 at most) for 126 cycles and turns whenever e
    // reaches 2 codes in the direction it moves, so e stays within about two
    // codes of the lock point: a fixed pattern would wander off it with the
    // frequency error that I, held, still carries after a GCB change.
    localparam logic signed [9:0] TURN = 10'sd32;
    logic [9:0]        ramp_len;
    logic signed [2:0] dn_shift;
    logic signed [7:0] dn, ramp_ofs;
    logic signed [6:0] ucum;
    logic signed [7:0] rcum;
    logic              ramp_dn, down_now, wide;
    assign ramp_len = inlock ? 10'd126 : 10'd48;
    assign dn_shift = (!inlock) ? (wide ? 3'sd2 : 3'sd0) : (s > 3'sd1) ? 3'sd1 : s;
    assign dn       = (dn_shift >= 0) ? 8'sd16 <<< dn_shift : 8'sd16 >>> (-dn_shift);
    assign down_now = !inlock ? (cnt < 10'd12 || cnt >= 10'd36)
                    : ramp_dn ? !(e16 >= TURN) : (e16 <= -TURN);
    assign ramp_ofs = down_now ? -dn : dn;

    // least-squares fit
    logic               ls_clear, ls_add, ls_first, ls_calc;
    logic signed [6:0]  ls_k;
    logic signed [7:0]  ls_x;
    logic [6:0]         ls_count;
    logic [5:0]         ls_n;
    logic signed [61:0] num3;
    logic signed [57:0] den3;
    leeway_lsfit u_fit (
        .clk(clk), .rst_n(rst_n), .clear(ls_clear), .add(ls_add), .first(ls_first), .k(ls_k), .x(ls_x),
        .e(e16), .calc(ls_calc), .n(ls_count), .num3(num3), .den3(den3));
    // the short fits read n; the in-lock ramp's 127 samples need only the sums
    assign ls_n = (ls_count > 7'd63) ? 6'd63 : ls_count[5:0];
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

    // The in-lock ramp reads G·2^s directly: its steps scale with 2^s, except
    // above s = 1, where they stay at 32 LSB and the quotient takes the rest.
    // The first ramp read again at 64 LSB divides by 4 more.
    logic [3:0] g_shift;
    assign g_shift = inlock ? 4'd12 + 4'(s - dn_shift) : 4'd12 - 4'(dn_shift);

    // A G0 under 3/8 G* is read again with the wide ramp
    logic g0_low;
    assign g0_low = (35'(dv_q16) << 3) < 35'(gstar) * 35'd3;

    // A beyond A_MAX (Q4) and the k table's room for s one lower
    localparam logic [11:0] A_MAX = 12'd1920;
    logic        a_high, lower_ok;
    logic [32:0] prod_lower;
    assign a_high     = dv_q > 17'(A_MAX);
    assign prod_lower = 33'(scaled(gsel, s_o - 3'sd1)) * 33'(k_of[15]);
    assign lower_ok   = s_o > -3'sd3 && prod_lower >= tgt;

    // The k wanted at s_o against the table's ends. The final choice keeps s
    // when the table holds that k, so GCB moves by the measured ratio alone;
    // otherwise s is chosen again, and a k still beyond an end is reported.
    logic [32:0] prod_k0, prod_k15;
    logic        k_in_table;
    assign prod_k0    = 33'(scaled(gsel, s_o)) * 33'(k_of[0]);
    assign prod_k15   = 33'(scaled(gsel, s_o)) * 33'(k_of[15]);
    assign k_in_table = prod_k0 <= tgt && prod_k15 >= tgt;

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
    // re-centring's move into the retune
    logic signed [19:0] rt_din, rt_xin;
    assign rt_din = rt_d;
    assign rt_xin = rt_x;
    leeway_retune u_rt (.d((st == RT2) ? rt_d2 : rt_din), .a(a), .q(rt_q));
    always_comb begin
        rt_from   = (st == RT2) ? rt_base : $signed({3'b0, aif});
        rt_a1     = rt_from + 6'(rt_q);
        rt_anew   = (rt_a1 < 0) ? 3'd0 : (rt_a1 > 6'sd7) ? 3'd7 : 3'(rt_a1);
        rt_change = ((st == RT2) ? rt_ex : 20'sd0)
                  + 20'($signed({1'b0, a})) * 20'($signed({3'b0, rt_anew}) - rt_from);
    end

    logic rt_trade;
    assign rt_trade = rt_a1 > 6'sd7 && cap != 5'd0 || rt_a1 < 0 && cap != 5'd31;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; after_wait <= IDLE; cnt <= '0; inlock <= 1'b0; gcb_rail <= '0;
            step_c <= 1'b0; g0 <= P_G; g1 <= P_G; g <= P_G;
            ginv <= 16'd18962; a <= P_A; c <= P_C;
            r <= 14'($signed(32'(4 * 32'(P_A)) - 32'(P_C)));
            cap_base <= '0; aif_base <= '0; step_dir <= 2'sd1;
            ucum <= '0; rcum <= '0; ramp_dn <= 1'b1; wide <= 1'b0; gsel <= P_G; gidx <= '0; gbest <= '0; err_best <= '1;
            upd <= 1'b0; cap_o <= '0; aif_o <= '0; gcb_o <= '0; s_o <= '0;
            i_move <= 1'b0; i_delta <= '0; lock_clear <= 1'b0; done <= 1'b0;
            dv_start <= 1'b0; dv_num <= '0; dv_den <= '0; ls_clear <= 1'b0; ls_calc <= 1'b0;
            rt_d <= '0; rt_x <= '0; rt_d2 <= '0; rt_ex <= '0; rt_cap <= '0; rt_base <= '0;
            num_neg <= 1'b0;
        end else begin
            upd <= 1'b0; i_move <= 1'b0; lock_clear <= 1'b0; done <= 1'b0;
            dv_start <= 1'b0; ls_clear <= 1'b0; ls_calc <= 1'b0;
            // tracking's updates come only in lock, when no measurement runs
            if (upd_steps) begin a <= a_new; c <= c_new; r <= r_new; end
            if (abort) begin
                // a measurement step is undone; settled choices stay
                if (st == STEP) begin
                    upd <= 1'b1; cap_o <= cap_base; aif_o <= aif_base; gcb_o <= gcb; s_o <= s;
                end
                st <= IDLE;
            end else case (st)
                IDLE: begin
                    cap_o <= cap; aif_o <= aif; gcb_o <= gcb; s_o <= s;
                    if (start_cal) begin
                        inlock <= 1'b0; wide <= 1'b0; gcb_rail <= '0;
                        st <= GCB0;
                    end
                end

                // the first ramp runs at GCB 0
                GCB0: begin
                    cnt <= '0; ucum <= '0; rcum <= '0; ramp_dn <= 1'b1; ls_clear <= 1'b1;
                    if (gcb != 4'd0) begin
                        upd <= 1'b1; gcb_o <= 4'd0; cap_o <= cap; aif_o <= aif; s_o <= s;
                        lock_clear <= 1'b1; after_wait <= RAMP; st <= WAIT;
                    end else st <= RAMP;
                end

                // wait for the lock detector after a change (or give up)
                WAIT: begin
                    cnt <= cnt + 10'd1;
                    if ((locked && cnt > 10'd1) || cnt == 10'd1023) begin
                        cnt <= '0; ucum <= '0; rcum <= '0; ramp_dn <= 1'b1; ls_clear <= 1'b1;
                        st <= after_wait;
                    end
                end

                // FINE offset ramp, 48 or 126 cycles; samples 1 ... 49 or 127
                RAMP: begin
                    cnt <= cnt + 10'd1;
                    ramp_dn <= down_now;
                    if (cnt >= 10'd1) rcum <= rcum + (ramp_dn ? 8'sd1 : -8'sd1);
                    if (cnt == ramp_len + 10'd1) st <= FIT1;
                end
                FIT1: begin ls_calc <= 1'b1; st <= FIT2; end
                FIT2: st <= FIT3;
                FIT3: st <= FIT4;
                FIT4: st <= FIT5;
                FIT5: begin
                    // G, Q20: num3 / den3 in 1/16 TDC step per 16 LSB-cycles
                    // (G·2^s in lock)
                    dv_num   <= (num3 <= 0) ? 64'd0 : 64'(num_mag) << g_shift;
                    dv_den   <= den_mag;
                    dv_start <= 1'b1;
                    st <= RDIV;
                end
                RDIV: if (dv_done) begin
                    if (inlock) begin
                        g1 <= dv_q16; st <= CHECK;
                    end else if (!wide && g0_low) begin
                        // the wide ramp starts where the first one ended, back at the lock point
                        wide <= 1'b1; cnt <= '0; ucum <= '0; rcum <= '0; ramp_dn <= 1'b1; ls_clear <= 1'b1;
                        st <= RAMP;
                    end else begin
                        g0 <= dv_q16; gsel <= dv_q16; st <= SEL; cnt <= '0;
                    end
                end

                // s, then the GCB whose k brings G0·2^s·k nearest G*
                SEL: begin
                    if (cnt == 10'd0) begin
                        if (!(inlock && k_in_table)) s_o <= s_pick;
                        gidx <= '0; err_best <= '1; gbest <= '0;
                        cnt <= 10'd1;
                    end else begin
                        if (err_now < err_best) begin err_best <= err_now; gbest <= gidx; end
                        gidx <= gidx + 4'd1;
                        if (gidx == 4'd15) st <= SETG;
                    end
                end
                SETG: begin
                    cnt <= '0;
                    if (!inlock) begin
                        upd <= 1'b1; gcb_o <= gbest; cap_o <= cap; aif_o <= aif;
                        lock_clear <= 1'b1; inlock <= 1'b1; after_wait <= RAMP;
                        st <= WAIT;
                    end else begin
                        // the wait for lock before A covers this change too
                        gcb_rail <= {gbest == 4'd15 && prod_k15 < tgt, gbest == 4'd0 && prod_k0 > tgt};
                        upd <= 1'b1; gcb_o <= gbest; cap_o <= cap; aif_o <= aif;
                        st <= GMUL;
                    end
                end

                // the native in-lock gain G0' = G1·2^-s / k(GCB), from which
                // SEL chooses again
                CHECK: begin
                    dv_num <= 64'(g1) << (4'd8 - 4'(s)); dv_den <= 48'(k_of[gcb]); dv_start <= 1'b1;
                    st <= KDIV;
                end
                KDIV: if (dv_done) begin
                    gsel <= dv_q16; st <= SEL; cnt <= '0;
                end
                GMUL: begin
                    g <= 16'((32'(gsel) * 32'(k_of[gbest])) >> 8);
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
                        if (!step_c && num_neg && a_high && lower_ok) begin
                            // A beyond FINE's half range: s one lower, GCB chosen
                            // again for twice the k, then A measured again
                            step_c <= 1'b0; s_o <= s_o - 3'sd1; cnt <= '0;
                            st <= SEL;
                        end
                    end
                end

                // re-centre: AIF by round((I - 128)/A), I by the same
                RECEN: begin
                    c <= 16'($signed(32'(n) * 32'(a)) - 32'(r));
                    rt_d <= 20'(($signed({4'b0, i_acc}) - 20'sd32768) >>> 4);
                    rt_x <= '0;
                    st <= RT1;
                end

                // retune, step 1: AIF alone, or one CAP trade
                RT1: begin
                    rt_cap <= cap;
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
                        upd <= 1'b1; cap_o <= cap; aif_o <= rt_anew; gcb_o <= gcb; s_o <= s;
                        i_move <= 1'b1; i_delta <= (rt_xin - rt_change) <<< 4;
                        st <= FIN;
                    end
                end
                RT2: begin
                    upd <= 1'b1; cap_o <= rt_cap; aif_o <= rt_anew; gcb_o <= gcb; s_o <= s;
                    i_move <= 1'b1; i_delta <= (rt_x - rt_change) <<< 4;
                    st <= FIN;
                end
                FIN: begin
                    after_wait <= CDONE; lock_clear <= 1'b1; cnt <= '0;
                    st <= WAIT;
                end
                CDONE: begin
                    done <= 1'b1; st <= IDLE;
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
            RAMP:  begin
                       ls_add = (cnt >= 10'd1) && usable;
                       ls_k = 7'(cnt - (inlock ? 10'd64 : 10'd25)); ls_x = rcum;
                   end
            STEP:  begin
                       ls_add = (cnt >= 10'd1) && usable;
                       ls_k = 7'(cnt) - 7'sd17;
                       ls_x = 8'(ucum);
                   end
            default: ;
        endcase
    end

    assign force_fine = (st == RAMP && cnt < ramp_len) || st == STEP;
    assign force_ofs  = (st == RAMP && cnt < ramp_len) ? 8'(ramp_ofs) : 8'sd0;
    assign mask       = (st != IDLE);
endmodule
