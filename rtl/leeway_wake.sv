// The frequency and phase acquisition of a wake, of a recovery after a loss of
// lock, and of an acquisition that finds the TDC saturated. With FINE held at
// I + X, a look reads the TDC's slope (two samples are enough) or, when the
// edge leaves the TDC's range within two samples, the count's; the offset is
// moved into CAP, AIF and I, and the look repeats, coarse then fine, until
// the offset is within FINE's reach. A move read from the count, or one that
// leaves the edge out of range, restarts the divider aligned to REF from the
// stored preset; a FINE pulse sized from the last fit then lands the edge in
// the TDC's centre as the loop takes over.
`timescale 1ps/1ps
module leeway_wake (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,       // take over
    input  logic               held,        // the divider is held at its preset already
    input  logic               quiet_ok,    // a wake with stored codes: a small first offset moves nothing
    input  logic               recentre,    // A and C are measured: the codes also take I's distance from 128
    input  logic               abort,
    input  logic signed [9:0]  e16,
    input  logic               sat,
    input  logic [4:0]         adv,         // the count's Johnson advance, CK2 cycles a REF cycle
    input  logic [15:0]        ginv,        // 1/G, Q8
    input  logic [11:0]        a,           // AIF step, FINE LSB, Q4
    input  logic [15:0]        c,           // CAP step, FINE LSB, Q4
    input  logic [3:0]         aif_counts,  // AIF step, half counts at 128 REF cycles
    input  logic [3:0]         wake_n,      // samples of a fine look
    input  logic [4:0]         cap,
    input  logic [2:0]         aif,
    input  logic [15:0]        i_acc,       // I, 8.8
    input  logic [7:0]         pre_reg,     // stored preset
    input  logic               psel_reg,
    output logic               div_hold,    // hold the divider at pre
    output logic [7:0]         pre,
    output logic               psel,
    output logic               force_fine,
    output logic signed [7:0]  force_ofs,
    output logic               upd,
    output logic [4:0]         cap_o,
    output logic [2:0]         aif_o,
    output logic               i_move,
    output logic signed [19:0] i_delta,     // 8.8
    output logic               done,
    output logic               settled,     // with done: the edge and I are in place
    output logic               busy
);
    typedef enum logic [3:0] {
        IDLE, HOLD, REL, LOOK, TCALC, TMUL, CCALC, CMUL, PLAN, MOVE, PULSE
    } state_t;
    state_t st;

    // bounds: looks and restarts of one acquisition, then the loop takes what it has
    localparam logic [3:0] LOOK_MAX  = 4'd7;
    localparam logic [5:0] N_FIRST   = 6'd4;
    localparam logic [5:0] N_GOOD    = 6'd8;
    localparam logic [5:0] C_WIN     = 6'd8;     // count samples of a look the TDC cannot follow
    localparam logic [3:0] C_SKIP    = 4'd3;     // count samples after a release: the hold is in them

    logic [3:0]        looks;
    logic [5:0]        cyc;
    logic [1:0]        skip;
    logic [3:0]        c_wait;
    logic              first, quiet, pulled, restart_next, final_look, left, side0, sat_side;
    logic [1:0]        sat_n, fixes;
    logic signed [7:0] xofs;
    logic              relanded;    // landed again from the stored preset once in this wake

    logic [15:0]        gw;          // 1/G, Q8, as the wake measures it

    // samples: TDC to |e| <= 14, where every dither code leaves it unsaturated
    logic usable;
    assign usable = !sat && (e16 >= -10'sd224) && (e16 <= 10'sd224);

    // TDC and count fits
    logic               t_clear, t_add, c_clear, c_add;
    logic signed [6:0]  k_now;
    logic [5:0]         t_n, c_n;
    logic signed [31:0] t_num2, c_num2;
    logic signed [16:0] t_sum;
    logic signed [9:0]  phi;
    assign k_now = 7'(cyc);
    leeway_slope u_tfit (
        .clk(clk), .rst_n(rst_n), .clear(t_clear), .add(t_add), .k(k_now), .e(e16),
        .n(t_n), .num(t_num2));
    leeway_slope u_cfit (
        .clk(clk), .rst_n(rst_n), .clear(c_clear), .add(c_add), .k(k_now),
        .e(phi + 10'($signed({1'b0, adv}) - 6'sd16)), .n(c_n), .num(c_num2));
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)      t_sum <= '0;
        else if (t_clear) t_sum <= '0;
        else if (t_add)   t_sum <= t_sum + 17'(e16);

    // 1 / (n·Σk² - (Σk)²) for n consecutive k, Q24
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
            default: return 25'd0;
        endcase
    endfunction

    // 1/m, Q12
    function automatic logic [12:0] recip(input logic [5:0] m);
        case (m)
            6'd1: return 13'd4095;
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
            default: return 13'd171;
        endcase
    endfunction

    // X = e·(1/G)·k / 2^sh LSB, within ±127
    function automatic logic signed [7:0] pull(input logic signed [15:0] e, input logic [15:0] gi,
                                               input logic [12:0] k, input logic [4:0] sh);
        logic signed [55:0] x;
        x = (56'(e) * 56'($signed({1'b0, gi})) * 56'($signed({1'b0, k}))) >>> sh;
        return (x > 56'sd127) ? 8'sd127 : (x < -56'sd127) ? -8'sd127 : 8'(x);
    endfunction

    // round(num / den) for den > 0, within ±63
    function automatic logic signed [6:0] rdiv(input logic signed [23:0] num, input logic [15:0] den);
        logic [24:0] rem;
        logic [5:0]  q;
        rem = 25'(num[23] ? -num : num) + 25'(den >> 1);
        q = '0;
        for (int b = 5; b >= 0; b--)
            if (rem >= (25'(den) << b)) begin
                rem  = rem - (25'(den) << b);
                q[b] = 1'b1;
            end
        if (den == '0) q = '0;
        return num[23] ? -$signed({1'b0, q}) : $signed({1'b0, q});
    endfunction

    // the fitted phase and slope of a TDC look
    logic signed [56:0] slope_q;        // 1/16 TDC step a cycle, Q24
    logic signed [63:0] prod;
    logic signed [23:0] d_q4;           // the frequency to move, FINE LSB, Q4
    logic signed [15:0] e_move;         // the phase where the move acts, 1/16 step
    logic signed [31:0] e_mean;
    logic signed [31:0] e_run;
    assign e_mean = (32'(t_sum) * 32'($signed({1'b0, recip(t_n)}))) >>> 12;
    // The fitted line at the last sample, carried on to the REF edge after
    // which the move acts: six cycles after the last sample's edge, seven when
    // the look ended on a sample out of range.
    assign e_run  = 32'((64'(slope_q) * (64'($signed({1'b0, t_n})) + (left ? 64'sd13 : 64'sd11))) >>> 25);

    // A first look under 0.3 TDC step a cycle moves no code (quiet), and the
    // fine look after it takes wake_n + 4 samples; under 0.08 step a cycle the
    // stored I is kept. At the storing temperature the stored I is exact, and
    // a noisy move would take the slow integral path to undo.
    logic [23:0] d_mag, quiet_q4, dead_q4;
    assign d_mag    = d_q4[23] ? -d_q4 : d_q4;
    assign quiet_q4 = 24'(a);
    assign dead_q4  = 24'((32'(gw) * 32'd41) >> 13);

    // The last look's offset goes into I alone: a code step can miss its
    // measured size (AIF's middle carry is about half a step on the DCO as
    // built), while I's error is only that of G, which the DCO's temperature
    // moves by a third or so. So the last look is one that reads under 24 LSB,
    // which leaves I within a few LSB, and whose I stays clear of FINE's rails.
    logic [23:0] reach_q4;
    logic signed [19:0] i_last;
    assign reach_q4 = 24'd24 << 4;
    assign i_last   = 20'($signed({4'b0, i_acc}) + (24'(d_q4) <<< 4));

    // X within what FINE can carry on top of I (8.8), so that the X a look's
    // slope is read with is the X applied
    function automatic logic signed [7:0] in_fine(input logic signed [7:0] x, input logic signed [19:0] i_q8);
        logic signed [10:0] f;
        f = 11'((i_q8 + 20'sd128) >>> 8) + 11'(x);
        if (f < 0)          return 8'(11'(x) - f);
        else if (f > 11'sd255) return 8'(11'(x) - (f - 11'sd255));
        else                return x;
    endfunction

    // The move: AIF first, CAP codes where AIF would pass a rail, I the rest.
    // The codes also take I's distance from mid-scale, so that I ends near 128
    // and tracking has no step to make right after the wake; with A and C not
    // yet measured (no calibration has run) they move only for the offset.
    logic signed [6:0]  qa, qc, q2;
    logic signed [7:0]  a1, a2, cnew;
    logic signed [23:0] d_plan, d_cap, d_rest;
    logic [2:0]         plan_aif;
    logic [4:0]         plan_cap;
    logic signed [19:0] plan_i;
    logic               hold_codes;
    always_comb begin
        d_plan = d_q4 + (recentre ? ((24'($signed({8'b0, i_acc})) - 24'sd32768) >>> 4) : 24'sd0);
        qa    = rdiv(d_plan, {4'b0, a});
        a1    = $signed({5'b0, aif}) + 8'(qa);
        qc    = '0;
        d_cap = '0;
        if ((a1 > 8'sd7 || a1 < 8'sd0) && c > {4'b0, a}) begin
            // CAP so that AIF lands near its middle, 4 going up, 3 going down
            qc   = rdiv(d_plan - 24'($signed(((a1 > 0) ? 8'sd4 : 8'sd3) - $signed({5'b0, aif})))
                        * 24'($signed({1'b0, a})), c);
            cnew = $signed({3'b0, cap}) - 8'(qc);
            if (cnew < 0) cnew = '0;
            if (cnew > 8'sd31) cnew = 8'sd31;
            d_cap = 24'($signed({3'b0, cap}) - cnew) * 24'($signed({1'b0, c}));
        end else begin
            cnew = $signed({3'b0, cap});
        end
        d_rest = d_plan - d_cap;
        q2 = rdiv(d_rest, {4'b0, a});
        a2 = $signed({5'b0, aif}) + 8'(q2);
        if (a2 < 0) a2 = '0;
        if (a2 > 8'sd7) a2 = 8'sd7;
        hold_codes = first && quiet_ok && (d_mag < quiet_q4);
        plan_aif = 3'(a2);
        plan_cap = 5'(cnew);
        plan_i   = 20'(d_q4 - d_cap - 24'(a2 - $signed({5'b0, aif})) * 24'($signed({1'b0, a})));
        // Before a calibration the search (or the preset) has left the offset
        // within FINE's reach, and A and C are only defaults: I takes it all,
        // and the looks' G, measured from the second on, corrects the first.
        if (!recentre) begin
            plan_aif = aif;
            plan_cap = cap;
            plan_i   = 20'(d_q4);
        end
    end

    // After the last move FINE is offset by e·(1/G)/m for the shortest m of
    // 2, 4, 8 or 16 cycles that keeps it within ±127, so the edge reaches the
    // centre as the loop starts.
    logic [4:0]        pulse_sh;
    logic [5:0]        pulse_len;
    logic signed [7:0] x_pulse;
    always_comb begin
        pulse_sh = 5'd16; pulse_len = 6'd16;
        for (int m = 3; m >= 1; m--)
            if (pull(e_move, gw, 13'd1, 5'(12 + m)) != 8'sd127 && pull(e_move, gw, 13'd1, 5'(12 + m)) != -8'sd127) begin
                pulse_sh = 5'(12 + m); pulse_len = 6'd1 << m;
            end
        x_pulse = pull(e_move, gw, 13'd1, pulse_sh);
    end

    // the next look goes on without a restart while the phase stays within 15
    // TDC steps of the centre; its X pulls the phase there over the look
    logic        go_on;
    logic [5:0]  n_look;
    logic [12:0] look_k;
    assign go_on  = e_move <= 16'sd240 && e_move >= -16'sd240;
    assign n_look = first ? N_FIRST : quiet ? 6'(wake_n) + 6'd4 : 6'(wake_n);
    assign look_k = recip(6'(wake_n) + (quiet ? 6'd9 : 6'd5));

    // a saturated edge moved 250 ps toward the range: a psel switch while the
    // divider runs goes one way from each flop, a restart with the preset one
    // Johnson state on (500 ps earlier) or back and the other flop either way
    logic fix_switch;
    assign fix_switch = (e16 > 0) ? psel : !psel;

    // count slope, counts a cycle, Q24, and the frequency it reads: one count
    // a cycle is 256 / aif_counts AIF steps
    logic signed [56:0] cslope_q;
    logic signed [23:0] cprod;
    logic [23:0]        cslope_mag;
    logic               moving;
    assign cslope_mag = cslope_q[56] ? 24'((-cslope_q) >>> 12) : 24'(cslope_q >>> 12);
    // 0.06 counts a cycle (15 MHz) or more, over four samples or more
    assign moving     = cslope_mag >= 24'd246 && c_n >= 6'd4;

    // the last look: enough samples and the offset within FINE's reach, or
    // the bound
    logic last_look;
    assign last_look = (final_look && d_mag <= reach_q4 && i_last >= 20'sd4096 && i_last <= 20'sd61440)
                    || looks + 4'd1 >= LOOK_MAX;

    // I now, and after this edge's move, 8.8
    logic signed [19:0] i_now, i_moved;
    assign i_now   = 20'($signed({4'b0, i_acc}));
    assign i_moved = i_now + ((last_look && !restart_next) ? ((quiet && d_mag < dead_q4) ? 20'sd0 : 20'(d_q4) <<< 4)
                              : hold_codes ? 20'sd0 : plan_i <<< 4);

    // G on the DCO as it is now. The gain a calibration measured moves with
    // temperature (a third or more over 40 C), and a look converts its slope
    // with it, so two TDC looks in a row with only I and X between them give
    // G again: the slope changes by G times the FINE change. The divide runs
    // while the next look samples, and the wake uses the result from then on,
    // within half and twice the calibration's.
    logic signed [56:0] s_prev;
    logic signed [19:0] f_prev, f_look;
    logic               prev_ok, gd_start, gd_done;
    logic [47:0]        gd_num;
    logic [31:0]        gd_den;
    logic [15:0]        gd_q;
    logic signed [56:0] ds;
    logic signed [19:0] df;
    assign f_look = i_now + (20'(xofs) <<< 8);
    assign ds     = s_prev - slope_q;
    assign df     = f_look - f_prev;
    leeway_div #(.NW(48), .DW(32), .QW(16), .BITS(2)) u_gdiv (
        .clk(clk), .rst_n(rst_n), .start(gd_start), .dividend(gd_num), .divisor(gd_den),
        .done(gd_done), .quotient(gd_q));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; looks <= '0; cyc <= '0; skip <= '0; c_wait <= '0;
            first <= 1'b0; quiet <= 1'b0; fixes <= '0; pulled <= 1'b0; left <= 1'b0; side0 <= 1'b0;
            sat_n <= '0; sat_side <= 1'b0;
            restart_next <= 1'b0; final_look <= 1'b0; xofs <= '0; relanded <= 1'b0;
            div_hold <= 1'b0; pre <= '0; psel <= 1'b0; upd <= 1'b0; cap_o <= '0; aif_o <= '0;
            i_move <= 1'b0; i_delta <= '0; done <= 1'b0; settled <= 1'b0;
            phi <= '0; slope_q <= '0; prod <= '0; d_q4 <= '0; e_move <= '0; cslope_q <= '0; cprod <= '0;
            gw <= 16'd18962; s_prev <= '0; f_prev <= '0; prev_ok <= 1'b0; gd_start <= 1'b0;
            gd_num <= '0; gd_den <= '0;
        end else begin
            upd <= 1'b0; i_move <= 1'b0; done <= 1'b0; gd_start <= 1'b0;
            if (gd_done && gd_q >= (ginv >> 1) && 17'(gd_q) <= (17'(ginv) << 1)) gw <= gd_q;
            if (abort) begin
                st <= IDLE; xofs <= '0; div_hold <= 1'b0;
            end else case (st)
                IDLE: if (start) begin
                    looks <= '0; first <= 1'b1; quiet <= 1'b0; xofs <= '0; pulled <= 1'b0; fixes <= '0;
                    gw <= ginv; prev_ok <= 1'b0; relanded <= 1'b0;
                    pre <= pre_reg; psel <= psel_reg;
                    div_hold <= !held;
                    if (held) st <= REL;
                    else      st <= HOLD;
                end

                // restart: one cycle held at pre, then released on a REF edge; the
                // release edge's sample saw the preset
                HOLD: begin div_hold <= 1'b0; st <= REL; end
                REL:  begin
                    st <= LOOK; skip <= '0; cyc <= '0; c_wait <= C_SKIP; phi <= '0; sat_n <= '0;
                end

                // A look: FINE at I + X, the TDC's samples and the count's. After
                // a psel switch or a move the next TDC sample (or two) was taken
                // before it acted, so it is skipped; the count goes on. An edge
                // saturated twice on one side is taken as still and moved 250 ps
                // toward the range, twice at most, since a landing falls in a
                // 500 ps window; on the far side after that it sits in the gap
                // between the flops' ranges (at fast the TDC spans less than 250
                // ps), so FINE pulls it in; on the same side after two moves it is
                // moving away, and the count reads it.
                LOOK: begin
                    cyc <= cyc + 6'd1;
                    if (c_wait != 0) c_wait <= c_wait - 4'd1;
                    else phi <= phi + 10'($signed({1'b0, adv}) - 6'sd16);
                    if (skip != 0) begin
                        skip <= skip - 2'd1; sat_n <= '0;
                    end else begin
                        if (usable) sat_n <= '0;
                        else begin
                            sat_n    <= (sat_n != 0 && (e16 > 0) == sat_side && sat_n != 2'd3) ? sat_n + 2'd1
                                      : (sat_n != 0 && (e16 > 0) == sat_side) ? sat_n : 2'd1;
                            sat_side <= e16 > 0;
                        end
                        if (t_n + 6'(usable) >= n_look) begin
                            left <= 1'b0; st <= TCALC;
                        end else if (!usable && t_n >= 6'd2) begin
                            left <= 1'b1; st <= TCALC;
                        end else if (!usable && sat_n != 0 && (e16 > 0) == sat_side && t_n == 6'd0 && !pulled
                                     && !(fixes == 2'd2 && (e16 > 0) == side0)) begin
                            sat_n <= '0;
                            if (fixes == 2'd0 || (e16 > 0) == side0) begin
                                fixes <= fixes + 2'd1; side0 <= e16 > 0;
                                if (fix_switch) begin
                                    psel <= !psel; skip <= 2'd1;
                                end else begin
                                    if (e16 > 0) pre <= {pre[6:0], !pre[7]};
                                    else         pre <= {!pre[0], pre[7:1]};
                                    psel <= !psel; div_hold <= 1'b1; st <= HOLD;
                                end
                            end else begin
                                pulled <= 1'b1; xofs <= in_fine((e16 > 0) ? 8'sd63 : -8'sd63, i_now); skip <= 2'd1;
                            end
                        end else if ((!usable && c_n + 6'(c_wait == 0) >= C_WIN) || cyc == 6'd30) begin
                            st <= CCALC;
                        end
                    end
                end

                // TDC look: slope, then ΔF = slope / G
                TCALC: begin
                    slope_q <= 57'(t_num2) * 57'($signed({1'b0, inv_den(t_n)}));
                    st <= TMUL;
                end
                TMUL: begin
                    // 1/G = ΔF / Δslope, Q8, from the last look and this one
                    if (prev_ok && (df >= 20'sd3072 || df <= -20'sd3072) && (ds < 0) == (df < 0) && ds != 0) begin
                        gd_start <= 1'b1;
                        gd_num   <= 48'(df < 0 ? 20'(-df) : df) << 28;
                        gd_den   <= 32'(ds < 0 ? -ds : ds);
                    end
                    s_prev <= slope_q; f_prev <= f_look; prev_ok <= 1'b1;
                    prod   <= 64'(slope_q) * 64'($signed({1'b0, gw}));
                    e_move <= 16'(e_mean + e_run);
                    restart_next <= 1'b0;
                    st <= PLAN;
                end

                // count look: the edge left the TDC's range within two samples,
                // or never entered it
                CCALC: begin
                    cslope_q <= 57'(c_num2) * 57'($signed({1'b0, inv_den(c_n)}));
                    st <= CMUL;
                end
                CMUL: begin
                    // ΔF, Q4 = -slope · 256 · A / aif_counts
                    cprod <= 24'(-(64'(cslope_q >>> 12) * 64'($signed({1'b0, a}))
                                   * 64'($signed({1'b0, recip(6'(aif_counts))}))) >>> 16);
                    if (moving) begin
                        restart_next <= 1'b1; prev_ok <= 1'b0;
                        st <= PLAN;
                    end else begin
                        // Nearly still and out of range: moved 250 ps toward the
                        // range, pulled in by FINE, or landed again from the stored
                        // preset, in that order.
                        looks <= looks + 4'd1;
                        cyc <= '0; skip <= 2'd1; sat_n <= '0;
                        if (looks + 4'd1 >= LOOK_MAX) begin
                            st <= IDLE; done <= 1'b1; settled <= 1'b0; xofs <= '0;
                        end else if (fixes != 2'd2 && !usable && (fixes == 2'd0 || (e16 > 0) == side0)) begin
                            fixes <= fixes + 2'd1; side0 <= e16 > 0; st <= LOOK;
                            if (fix_switch) begin
                                psel <= !psel;
                            end else begin
                                if (e16 > 0) pre <= {pre[6:0], !pre[7]};
                                else         pre <= {!pre[0], pre[7:1]};
                                psel <= !psel; div_hold <= 1'b1; st <= HOLD;
                            end
                        end else if (!pulled && !usable) begin
                            pulled <= 1'b1; xofs <= in_fine((e16 > 0) ? 8'sd63 : -8'sd63, i_now); st <= LOOK;
                        end else begin
                            // Landed again from the stored preset. The landing
                            // repeats where the frequency has not changed, so a
                            // second one starts 250 ps toward the range instead.
                            xofs <= '0; pulled <= 1'b0; fixes <= '0; relanded <= 1'b1;
                            div_hold <= 1'b1; st <= HOLD;
                            if (!relanded) begin
                                pre <= pre_reg; psel <= psel_reg;
                            end else begin
                                pre  <= (e16 > 0) ? {pre_reg[6:0], !pre_reg[7]} : {!pre_reg[0], pre_reg[7:1]};
                                psel <= !psel_reg;
                            end
                        end
                    end
                end

                // the frequency to move, with the X that FINE carried in the look
                PLAN: begin
                    d_q4 <= (restart_next ? 24'(cprod) : 24'(prod >>> 32)) + (24'(xofs) <<< 4);
                    final_look <= !restart_next && !first && t_n >= N_GOOD;
                    st <= MOVE;
                end
                MOVE: begin
                    looks <= looks + 4'd1;
                    first <= 1'b0;
                    if (first) quiet <= quiet_ok && !restart_next && d_mag < quiet_q4;
                    if (last_look && !restart_next) begin
                        if (!(quiet && d_mag < dead_q4)) begin
                            i_move <= 1'b1; i_delta <= 20'(d_q4) <<< 4;
                        end
                    end else if (!hold_codes) begin
                        upd <= 1'b1; cap_o <= plan_cap; aif_o <= plan_aif;
                        if (plan_cap != cap || plan_aif != aif) prev_ok <= 1'b0;
                        i_move <= 1'b1; i_delta <= plan_i <<< 4;
                    end
                    cyc <= '0;
                    if (last_look && !restart_next && go_on) begin
                        xofs <= in_fine(x_pulse, i_moved); st <= PULSE;
                    end else if (looks + 4'd1 >= LOOK_MAX) begin
                        xofs <= '0; st <= IDLE; done <= 1'b1; settled <= 1'b0;
                    end else if (restart_next || !go_on) begin
                        // far from the range: restart aligned, preset and psel as stored
                        xofs <= '0; pre <= pre_reg; psel <= psel_reg; pulled <= 1'b0; fixes <= '0;
                        div_hold <= 1'b1; st <= HOLD;
                    end else begin
                        xofs <= in_fine(pull(e_move, gw, look_k, 5'd24), i_moved);
                        st <= LOOK; skip <= 2'd2; pulled <= 1'b0;
                        c_wait <= 4'd3; phi <= '0;
                    end
                end

                // land the edge in the centre, then hand over
                PULSE: begin
                    cyc <= cyc + 6'd1;
                    if (cyc + 6'd1 >= pulse_len) begin
                        xofs <= '0; done <= 1'b1; settled <= 1'b1; st <= IDLE;
                    end
                end
                default: st <= IDLE;
            endcase
        end
    end

    // fits: cleared as a look starts, fed in the look
    always_comb begin
        t_clear = (st == REL) || (st == MOVE) || (st == CMUL)
               || (st == LOOK && (skip != 0 || (!usable && t_n == 6'd1)));
        c_clear = (st == REL) || (st == MOVE) || (st == CMUL && !moving);
        t_add   = (st == LOOK) && skip == 0 && usable;
        c_add   = (st == LOOK) && c_wait == 0;
    end

    assign force_fine = (st != IDLE);
    assign force_ofs  = xofs;
    assign busy       = (st != IDLE);
endmodule
