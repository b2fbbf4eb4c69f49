// leeway_edges.va: CK2 and the ÷16's output as voltage edges of the divider's phase
`include "disciplines.vams"
`include "constants.vams"

// For benches that put the transistor retiming flop after the behavioural
// dividers. phr is leeway_div_va's phase since the release (counted CK2 edge
// m at phr = 2 (m - 1)). ck2c rises t_ck after each CK2 edge, divout t_dq
// after the CK2 edge on which j7 rises, each with a smooth edge of about
// tr (20 to 80 %). While rst_n is low, ck2c rests high and divout holds j7
// of pre.
module leeway_edges_va(fout, rstn, phr, pre0, pre1, pre2, pre3, pre4, pre5, pre6, pre7, ck2c, divout);
    inout fout, rstn, phr, pre0, pre1, pre2, pre3, pre4, pre5, pre6, pre7, ck2c, divout;
    electrical fout, rstn, phr, pre0, pre1, pre2, pre3, pre4, pre5, pre6, pre7, ck2c, divout;

    parameter real vdd  = 1.2;
    parameter real t_ck = 100e-12;    // CK2 edge to ck2c crossing vdd/2, s
    parameter real t_dq = 150e-12;    // ck2c rise to divout crossing vdd/2, s
    parameter real tr   = 40e-12;     // 20 to 80 % edge, s

    real f, run, ones, b0, idx, first, e0, pc, pd, kc, kd, j7;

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

    analog begin
        f = max(V(fout)*1e9, 1e8);
        run = min(max(V(rstn)/vdd, 0), 1);
        b0 = bit(V(pre0), vdd);
        ones = b0 + bit(V(pre1), vdd) + bit(V(pre2), vdd) + bit(V(pre3), vdd)
             + bit(V(pre4), vdd) + bit(V(pre5), vdd) + bit(V(pre6), vdd) + bit(V(pre7), vdd);
        idx = (b0 > 0.5) ? ones : ((ones < 0.5) ? 0 : 16 - ones);
        first = modulo(7 - idx, 16) + 2;

        // tanh(k sin(...)) crosses 20 % and 80 % k sin = -+0.693 apart
        kc = 1.386/(`M_PI*tr*f);
        kd = 32*1.386/(2*`M_PI*tr*f);
        pc = V(phr) - t_ck*f;
        e0 = 2*(first - 2) + (t_ck + t_dq)*f;
        pd = V(phr) - e0;
        V(ck2c)   <+ (run > 0.5) ? vdd/2*(1 + tanh(kc*sin(`M_PI*pc))) : vdd;
        // before its first edge divout is j7 of pre: the edge formula takes
        // over in the middle of a level that agrees with it
        j7 = bit(V(pre7), vdd);
        V(divout) <+ (run > 0.5 && pd >= ((j7 > 0.5) ? -24 : -8)) ? vdd/2*(1 + tanh(kd*sin(2*`M_PI*pd/32))) : vdd*j7;
    end
endmodule
