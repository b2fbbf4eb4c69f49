// leeway_dco.va: the behavioural DCO of the Leeway-clockgen model.
//
// Frequency from the codes (architecture, Codes and frequency plan), each bit
// read as v(bit)/vdd (0 ... 1, so a code edge is a ramp, not a step):
//   FINE = fb0 + 2 fb1 + 4 fb2 + 8 fb3 + 16 * (fu0 + ... + fu14)
//   k    = 1 + dk_gcb * GCB                      (gain-control bank)
//   f    = f_mid + df_aic (AIC - 2) + df_cap (CAP - 16) + df_aif (AIF - 4)
//          + kdco * k * (FINE - 128)
// Phase, in DCO cycles, as the integral of frequency (no cross, timer,
// transition or idtmod: OpenVAF is continuous-time only):
//   d ph / dt = f,  written as the node equation  ddt(V(ph)) - f = 0
// with V(ph) set to 0 by the deck's .ic at the start.
// The parameters come from the transistor DCO bench of the same corner.
`include "disciplines.vams"

module leeway_dco_va(aic0, aic1, cap0, cap1, cap2, cap3, cap4, aif0, aif1, aif2,
                     fb0, fb1, fb2, fb3,
                     fu0, fu1, fu2, fu3, fu4, fu5, fu6, fu7, fu8, fu9, fu10, fu11, fu12, fu13, fu14,
                     gcb0, gcb1, gcb2, gcb3, ph, fout);
    inout aic0, aic1, cap0, cap1, cap2, cap3, cap4, aif0, aif1, aif2, fb0, fb1, fb2, fb3;
    inout fu0, fu1, fu2, fu3, fu4, fu5, fu6, fu7, fu8, fu9, fu10, fu11, fu12, fu13, fu14;
    inout gcb0, gcb1, gcb2, gcb3, ph, fout;
    electrical aic0, aic1, cap0, cap1, cap2, cap3, cap4, aif0, aif1, aif2, fb0, fb1, fb2, fb3;
    electrical fu0, fu1, fu2, fu3, fu4, fu5, fu6, fu7, fu8, fu9, fu10, fu11, fu12, fu13, fu14;
    electrical gcb0, gcb1, gcb2, gcb3, ph, fout;

    parameter real vdd    = 1.2;       // logic high level of the code bits
    parameter real f_mid  = 4.0e9;     // Hz at AIC 2, CAP 16, AIF 4, FINE 128, GCB 0
    parameter real df_aic = 188e6;     // Hz per AIC code
    parameter real df_cap = -15e6;     // Hz per CAP code (more capacitance: lower)
    parameter real df_aif = 3e6;       // Hz per AIF code
    parameter real kdco   = 57e3;      // Hz per FINE LSB at GCB 0 (native KDCO)
    parameter real dk_gcb = 0.075;     // k(GCB) = 1 + dk_gcb * GCB
    parameter real f_unit = 1e9;       // V(fout) is the frequency in GHz

    real aic, cap, aif, fine, gcb, k, f;

    analog begin
        aic  = V(aic0)/vdd + 2*V(aic1)/vdd;
        cap  = V(cap0)/vdd + 2*V(cap1)/vdd + 4*V(cap2)/vdd + 8*V(cap3)/vdd + 16*V(cap4)/vdd;
        aif  = V(aif0)/vdd + 2*V(aif1)/vdd + 4*V(aif2)/vdd;
        fine = V(fb0)/vdd + 2*V(fb1)/vdd + 4*V(fb2)/vdd + 8*V(fb3)/vdd
             + 16*(V(fu0) + V(fu1) + V(fu2) + V(fu3) + V(fu4) + V(fu5) + V(fu6) + V(fu7)
                   + V(fu8) + V(fu9) + V(fu10) + V(fu11) + V(fu12) + V(fu13) + V(fu14))/vdd;
        gcb  = V(gcb0)/vdd + 2*V(gcb1)/vdd + 4*V(gcb2)/vdd + 8*V(gcb3)/vdd;
        k    = 1 + dk_gcb*gcb;
        f    = f_mid + df_aic*(aic - 2) + df_cap*(cap - 16) + df_aif*(aif - 4)
             + kdco*k*(fine - 128);
        // phase: ddt(ph) = f (a unit capacitor fed by a current f)
        I(ph) <+ ddt(V(ph));
        I(ph) <+ -f;
        // frequency, for observation
        V(fout) <+ f/f_unit;
    end
endmodule
