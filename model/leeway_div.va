// leeway_div.va: the Leeway-clockgen dividers and retiming flop as edges of the DCO phase
`include "disciplines.vams"
`include "constants.vams"

// phr counts DCO cycles from the first CK2 edge that the ÷16 counts. While
// rst_n is low it is held at -c, where c (0 ... 2 cycles) is the landing of
// that edge: the DCO's start phase plus the ÷2 state. Counted CK2 edge m
// (m = 1, 2, ...) falls at phr = 2 (m - 1); the Johnson state is then
// pre + m (j is read by the logic at REF edges only, so it is given as it
// stood 1 ns before the latest one), and DIV_RT rises one CK2 edge after j7 does (the retiming flop),
// half a CK2 cycle later with psel high, plus the chain's delay t_div.
// x is the lag (ps) of the DIV_RT edge nearest in phase behind the REF edge
// nearest to it, from the edge's time as the phase predicts it: it moves only
// with the phase error, so a read at a REF edge does not depend on the time
// step. -1e4 while the divider is held.
//
// REF edge k is late by the sum over tones i of pm_i sin(2 pi fm_i k t_ref + pq_i)
// (the modulation of the loop's response, held from half a cycle before the
// edge to half a cycle after it), and the TDC's start by the dither's delay
// dd(d), so the TDC sees xs = x - dd(d), with x the lag behind the modulated
// REF.
module leeway_div_va(fout, rstn, coff, pre0, pre1, pre2, pre3, pre4, pre5, pre6, pre7,
                     psel, en_tdc, d0, d1, d2, phr, j0, j1, j2, j3, j4, j5, j6, j7, x, xs);
    inout fout, rstn, coff, pre0, pre1, pre2, pre3, pre4, pre5, pre6, pre7, psel, phr;
    inout en_tdc, d0, d1, d2, j0, j1, j2, j3, j4, j5, j6, j7, x, xs;
    electrical fout, rstn, coff, pre0, pre1, pre2, pre3, pre4, pre5, pre6, pre7, psel, phr;
    electrical en_tdc, d0, d1, d2, j0, j1, j2, j3, j4, j5, j6, j7, x, xs;

    parameter real vdd   = 1.2;
    parameter real t_div = 300;       // ps from the counted CK2 edge to DIV_RT
    parameter real g_hold = 1e10;     // 100 ps hold of phr while rst_n is low
    parameter real t_ref  = 8e-9;     // REF period, s
    parameter real t_ref0 = 1.01e-9;  // REF edge 0, s
    // REF phase modulation: up to six tones, ps, Hz, rad
    parameter real pm0 = 0, pm1 = 0, pm2 = 0, pm3 = 0, pm4 = 0, pm5 = 0;
    parameter real fm0 = 1e6, fm1 = 1e6, fm2 = 1e6, fm3 = 1e6, fm4 = 1e6, fm5 = 1e6;
    parameter real pq0 = 0, pq1 = 0, pq2 = 0, pq3 = 0, pq4 = 0, pq5 = 0;
    parameter real dd0 = 0, dd1 = 1.5, dd2 = 3, dd3 = 4.5, dd4 = 6, dd5 = 7.5, dd6 = 9, dd7 = 10.5;

    real run, f, ones, b0, idx, first, e0, m, s, r, lag, u0, u1, u2, dd, pj, te, mod;

    analog function real bit;
        input v, vref;
        real v, vref;
        bit = (v > vref/2) ? 1.0 : 0.0;
    endfunction

    analog function real modulo;
        input a, n;
        real a, n;
        modulo = a - n*floor(a/n);
    endfunction

    // Johnson state s: bit i is high for i < s <= i + 8
    analog function real jbit;
        input s, i;
        real s, i;
        jbit = (s > i && s <= i + 8) ? 1.0 : 0.0;
    endfunction

    analog begin
        run = min(max(V(rstn)/vdd, 0), 1);
        f = max(V(fout)*1e9, 1e8);

        // phase since the release
        I(phr) <+ ddt(V(phr));
        I(phr) <+ -f*run + (1 - run)*g_hold*(V(phr) + V(coff));

        // preset index: the count of ones, read backwards once bit 0 is low
        b0 = bit(V(pre0), vdd);
        ones = b0 + bit(V(pre1), vdd) + bit(V(pre2), vdd) + bit(V(pre3), vdd)
             + bit(V(pre4), vdd) + bit(V(pre5), vdd) + bit(V(pre6), vdd) + bit(V(pre7), vdd);
        idx = (b0 > 0.5) ? ones : ((ones < 0.5) ? 0 : 16 - ones);

        // Johnson state, as it stood 1 ns before the latest REF edge: j moves
        // once a REF cycle, where the logic's sampling cannot race it
        pj = V(phr) - f*modulo($abstime - t_ref0 + 1e-9, t_ref);
        m = (run > 0.5 && pj >= 0) ? floor(pj/2) + 1 : 0;
        s = modulo(idx + m, 16);
        V(j0) <+ vdd*jbit(s, 0);
        V(j1) <+ vdd*jbit(s, 1);
        V(j2) <+ vdd*jbit(s, 2);
        V(j3) <+ vdd*jbit(s, 3);
        V(j4) <+ vdd*jbit(s, 4);
        V(j5) <+ vdd*jbit(s, 5);
        V(j6) <+ vdd*jbit(s, 6);
        V(j7) <+ vdd*jbit(s, 7);

        // DIV_RT: j7 rises on counted edge first - 1, the flop passes it on edge first
        first = modulo(7 - idx, 16) + 2;
        e0 = 2*(first - 1) + bit(V(psel), vdd);
        r = max(floor((V(phr) - e0)/32 + 0.5), 0);
        lag = (modulo($abstime + (e0 + 32*r - V(phr))/f - t_ref0 + t_ref/2, t_ref) - t_ref/2)*1e12 + t_div;
        te = floor(($abstime - t_ref0)/t_ref + 0.5)*t_ref;
        mod = pm0*sin(2*`M_PI*fm0*te + pq0) + pm1*sin(2*`M_PI*fm1*te + pq1) + pm2*sin(2*`M_PI*fm2*te + pq2)
            + pm3*sin(2*`M_PI*fm3*te + pq3) + pm4*sin(2*`M_PI*fm4*te + pq4) + pm5*sin(2*`M_PI*fm5*te + pq5);
        lag = lag - mod;
        V(x) <+ (run > 0.5) ? lag : -1e4;

        // dithered start: the delays read between codes while d moves
        u0 = min(max(V(d0)/vdd, 0), 1);
        u1 = min(max(V(d1)/vdd, 0), 1);
        u2 = min(max(V(d2)/vdd, 0), 1);
        dd = (1-u2)*((1-u1)*((1-u0)*dd0 + u0*dd1) + u1*((1-u0)*dd2 + u0*dd3))
           + u2*((1-u1)*((1-u0)*dd4 + u0*dd5) + u1*((1-u0)*dd6 + u0*dd7));
        V(xs) <+ (run > 0.5 && V(en_tdc) > vdd/2) ? lag - dd : -1e4;
    end
endmodule
