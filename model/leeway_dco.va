// leeway_dco.va: the Leeway-clockgen DCO as its fitted equations
`include "disciplines.vams"

// Each code bit is read as v(bit)/vdd, so a code edge is a 50 ps ramp. The
// tank is a coil and an active inductor in parallel with the CAP bank:
//   f = f_fit sqrt(G / C) (1 + d1 dT + d2 dT^2),  dT = T - t_fit
//   G = g0 + ga(AIC) + gf0 aif0 + gf1 aif1 + gf2 aif2 + m(AIC, AIF) s(dT) q(u)
//   C = c0 + cc0 cap0 + ... + cc4 cap4
//   u = k(GCB) (wb0 fb0 + ... + wb3 fb3 + wu0 fu0 + ... + wu14 fu14)
//   q(u) = q1 (u - 128) + q2 (u - 128)^2 + q3 (u - 128)^3
//   m(AIC, AIF) = ma(AIC) (1 + mf (AIF - 4)),  s(dT) = 1 + s1 dT + s2 dT^2
// and, from en's rise, the start's settling: f (1 + a_st exp(-t_en / tau_st)).
// G, C and m are 1 at AIC 2, CAP 16, AIF 4, FINE 128, GCB 0. u is the FINE
// DAC's output in LSB at GCB 0: GCB scales the DAC's unit current, so the
// tank sees FINE and GCB only through their product; how much of the active
// inductor's current FINE's conductance turns depends on AIC and AIF (m).
// Tables over a code (ga, ma, k) are read with hat functions, which interpolate between codes.
// The phase, in DCO cycles, is a node integrated through ddt (OpenVAF has
// no events): ddt(V(ph)) = f while en is high.
module leeway_dco_va(aic0, aic1, cap0, cap1, cap2, cap3, cap4, aif0, aif1, aif2,
                     fb0, fb1, fb2, fb3,
                     fu0, fu1, fu2, fu3, fu4, fu5, fu6, fu7, fu8, fu9, fu10, fu11, fu12, fu13, fu14,
                     gcb0, gcb1, gcb2, gcb3, en, tdie, ph, fout, ten);
    inout aic0, aic1, cap0, cap1, cap2, cap3, cap4, aif0, aif1, aif2, fb0, fb1, fb2, fb3;
    inout fu0, fu1, fu2, fu3, fu4, fu5, fu6, fu7, fu8, fu9, fu10, fu11, fu12, fu13, fu14;
    inout gcb0, gcb1, gcb2, gcb3, en, tdie, ph, fout, ten;
    electrical aic0, aic1, cap0, cap1, cap2, cap3, cap4, aif0, aif1, aif2, fb0, fb1, fb2, fb3;
    electrical fu0, fu1, fu2, fu3, fu4, fu5, fu6, fu7, fu8, fu9, fu10, fu11, fu12, fu13, fu14;
    electrical gcb0, gcb1, gcb2, gcb3, en, tdie, ph, fout, ten;

    parameter real vdd   = 1.2;
    parameter real f_fit = 4.0e9;     // Hz at the reference codes and t_fit
    parameter real t_fit = 27;        // degC of the code table
    // active inductor: AIC levels, AIF bits
    parameter real g0  = 1.0;
    parameter real ga0 = -0.10, ga1 = -0.05, ga2 = 0.0, ga3 = 0.05;
    parameter real gf0 = 0.002, gf1 = 0.004, gf2 = 0.008;
    parameter real ma0 = 1.0, ma1 = 1.0, ma2 = 1.0, ma3 = 1.0, mf = 0.0;
    // CAP bank
    parameter real c0  = 0.5;
    parameter real cc0 = 0.00375, cc1 = 0.0075, cc2 = 0.015, cc3 = 0.03, cc4 = 0.06;
    // FINE DAC cells (LSB at GCB 0) and the GCB gain table
    parameter real wb0 = 1, wb1 = 2, wb2 = 4, wb3 = 8;
    parameter real wu0 = 16, wu1 = 16, wu2 = 16, wu3 = 16, wu4 = 16, wu5 = 16, wu6 = 16, wu7 = 16;
    parameter real wu8 = 16, wu9 = 16, wu10 = 16, wu11 = 16, wu12 = 16, wu13 = 16, wu14 = 16;
    parameter real k0 = 1.0, k1 = 1.075, k2 = 1.15, k3 = 1.225, k4 = 1.3, k5 = 1.375, k6 = 1.45, k7 = 1.525;
    parameter real k8 = 1.6, k9 = 1.675, k10 = 1.75, k11 = 1.825, k12 = 1.9, k13 = 1.975, k14 = 2.05, k15 = 2.125;
    // tuning curve of the DAC output, and temperature
    parameter real q1 = 2.85e-5, q2 = 0.0, q3 = 0.0;
    parameter real d1 = 0.0, d2 = 0.0, s1 = 0.0, s2 = 0.0;
    parameter real a_st = 0.0, tau_st = 10e-9;

    real aic, cap, aif, gcb, fine_u, k, ga, m, du, dt, gl, cl, f, on;

    analog function real hat;
        input x, n;
        real x, n;
        hat = max(0.0, 1.0 - abs(x - n));
    endfunction

    analog begin
        aic = V(aic0)/vdd + 2*V(aic1)/vdd;
        aif = V(aif0)/vdd + 2*V(aif1)/vdd + 4*V(aif2)/vdd;
        gcb = V(gcb0)/vdd + 2*V(gcb1)/vdd + 4*V(gcb2)/vdd + 8*V(gcb3)/vdd;

        // code tables
        ga = ga0*hat(aic, 0) + ga1*hat(aic, 1) + ga2*hat(aic, 2) + ga3*hat(aic, 3);
        m  = (ma0*hat(aic, 0) + ma1*hat(aic, 1) + ma2*hat(aic, 2) + ma3*hat(aic, 3))*(1 + mf*(aif - 4));
        k  = k0*hat(gcb, 0) + k1*hat(gcb, 1) + k2*hat(gcb, 2) + k3*hat(gcb, 3)
           + k4*hat(gcb, 4) + k5*hat(gcb, 5) + k6*hat(gcb, 6) + k7*hat(gcb, 7)
           + k8*hat(gcb, 8) + k9*hat(gcb, 9) + k10*hat(gcb, 10) + k11*hat(gcb, 11)
           + k12*hat(gcb, 12) + k13*hat(gcb, 13) + k14*hat(gcb, 14) + k15*hat(gcb, 15);

        // FINE DAC output
        fine_u = (wb0*V(fb0) + wb1*V(fb1) + wb2*V(fb2) + wb3*V(fb3)
               + wu0*V(fu0) + wu1*V(fu1) + wu2*V(fu2) + wu3*V(fu3) + wu4*V(fu4)
               + wu5*V(fu5) + wu6*V(fu6) + wu7*V(fu7) + wu8*V(fu8) + wu9*V(fu9)
               + wu10*V(fu10) + wu11*V(fu11) + wu12*V(fu12) + wu13*V(fu13) + wu14*V(fu14))/vdd;
        du = k*fine_u - 128;

        // tank
        dt = V(tdie) - t_fit;
        gl = g0 + ga + (gf0*V(aif0) + gf1*V(aif1) + gf2*V(aif2))/vdd
           + m*(1 + s1*dt + s2*dt*dt)*(q1*du + q2*du*du + q3*du*du*du);
        cl = c0 + (cc0*V(cap0) + cc1*V(cap1) + cc2*V(cap2) + cc3*V(cap3) + cc4*V(cap4))/vdd;
        f  = f_fit*sqrt(max(gl, 1e-3)/cl)*(1 + d1*dt + d2*dt*dt);

        // time since en rose, ns (held at 0 while en is low), and the start
        on = min(max(V(en)/vdd, 0), 1);
        I(ten) <+ ddt(V(ten));
        I(ten) <+ -1e9*on + (1 - on)*1e10*V(ten);
        f = f*(1 + a_st*exp(-V(ten)*1e-9/tau_st));

        // phase, cycles
        I(ph) <+ ddt(V(ph));
        I(ph) <+ -f*on;
        V(fout) <+ f/1e9;
    end
endmodule
