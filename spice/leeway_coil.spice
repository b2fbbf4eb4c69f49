* leeway_coil: the DCO's passive inductor, a centre-tapped differential spiral
* written as an ideal pi model (the only non-kit block; it stays outside the
* drawn core). The active inductor in leeway_dco_core sits in parallel with it.
* Budget (the architecture, Blocks): Q 10 to 12 at 4 GHz and 27 C; ct to vdd.
*
* Model, per half (tp-ct and ct-tn): L/2 in series with R/2, R with the
* temperature coefficient of aluminium, tc1 = 3.9e-3 /K referred to 27 C
* (ngspice's nominal temperature, TNOM = 27 C): R(T) = R(27)*(1 + 3.9e-3*(T-27)),
* so the series loss is x1.38 at 125 C and x0.74 at -40 C. Each side has its
* oxide capacitance to a substrate node and the substrate resistance to vss.
*
* AC run (differential current into tp/tn, ct and vss grounded), made by
* benches/dco.tcl (step 1, deck coil_q.cir; figures coil_q, coil_l_nh), tagged
* schematic: `signoff sim signoff/leeway.toml dco --corner tt`:
*   4.0 GHz, 27 C: Q = Im(Zd)/Re(Zd) = 11.59, effective L = 19.86 nH
*   (the oxide capacitance raises the apparent L above the drawn 16.4 nH)
*   125 C (slow run): Q = 9.23;  -40 C (fast run): Q = 14.05
*
* Ports: tp tn ct vss
.subckt leeway_coil tp tn ct vss
* inductance: 16.4 nH differential, large so that the tank needs only ~0.2 pF a
* side and the active inductor's reactive current (M3 tail <= 2.35 mA) moves the
* frequency by the +-7 % of AIC (architecture: Codes and frequency plan)
L1 tp a 8.2n
L2 b tn 8.2n
* series loss of the aluminium track: 19.5 ohm in all, sets Q = 11.6 at 4 GHz, 27 C
R1 a ct 9.75 tc1=3.9e-3
R2 ct b 9.75 tc1=3.9e-3
* oxide capacitance under each half of the spiral (~35 fF for a ~200 um coil)
C1 tp sp 35f
C2 tn sn 35f
* substrate resistance under each half (low-resistivity p-substrate with a
* patterned ground shield: 150 ohm keeps the substrate loss to ~1/8 of the total)
R3 sp vss 150
R4 sn vss 150
.ends leeway_coil
