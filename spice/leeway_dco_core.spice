* leeway_dco_core: the loop's oscillator less its coil. An NMOS cross-coupled
* pair sustains the tank tp/tn (the coil, leeway_coil, hangs across it with its
* centre tap at vdd, so tp/tn sit at vdd in DC). In parallel with the coil, a
* differential gyrator-C active inductor (gm1: M1 pair, tank to x; gm3: M3 pair,
* x back to the tank; C at x) adds an inductive current that sets the frequency:
*   AIC  (aic0-1): the M3 tail current, 1.0/1.45/1.9/2.35 mA: coarse, ~5 % steps
*   CAP  (cap0-4): binary cap_cmim bank with nMOS switches: ~15 MHz steps
*   AIF  (aif0-2): drain conductance at x, binary pMOS triode devices xp-xn
*   FINE (fb0-3, fu0-14): drain conductance at x of the tuning pMOS Mt, whose
*         gate vfg = Rt * (FINE current DAC): 4 binary LSB cells and 15 unary
*         cells of 16 LSB (mid-code has no binary MSB)
*   GCB  (gcb0-3): the DAC's unit current, so the conductance per FINE LSB:
*         k = (40+n)/40 * 40/(40-n), n = GCB (5.1 % to 5.9 % a step in current;
*         Mt's convexity makes the measured first step larger, benches/dco.tcl)
* Conductance at x turns the gyrator's current away from quadrature with the
* tank voltage: more conductance, less inductive current, lower frequency.
* Code senses (the design notes): every code higher gives a higher frequency,
* except CAP (higher: more capacitance, lower frequency).
*
* Budget (the architecture, Blocks): <= 8 mA from vdd in all; startup
* loop gain >= 2.5 and swing >= 0.6 Vpk differential at slow, lowest-Q band;
* starts within 50 ns of en; en low stops all current (leakage only; the two
* 50 uA reference currents into ib_dco and ib_ai are leeway_bias's and keep
* flowing, so the mirrors are ready on wake).
* Bias (the design notes): ib_dco, ib_ai: 50 uA each into the diodes here.
* Controls are CMOS levels (0 / vdd).
* Transistors: 109 sg13_lv_nmos/pmos instances (61 n, 48 p; m= counts as one), 1 rppd,
* 10 cap_cmim.
*
* Ports: vdd vss tp tn en ib_dco ib_ai aic0 aic1 cap0 cap1 cap2 cap3 cap4 aif0 aif1 aif2 fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 gcb0 gcb1 gcb2 gcb3
.subckt leeway_dco_core vdd vss tp tn en ib_dco ib_ai aic0 aic1 cap0 cap1 cap2 cap3 cap4 aif0 aif1 aif2 fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 gcb0 gcb1 gcb2 gcb3

* ---- enable: enb = not en parks every bias gate line at vss
XMen1 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum inverter: drives only three pull-down gates
XMen2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- core bias: ib_dco (50 uA) -> tail gate line gc; unit 1/0.5 um = 25 uA
XMbd ib_dco ib_dco vss vss sg13_lv_nmos w=1u l=0.5u m=2  ; diode, 2 units at 25 uA; L = 0.5 um for mirror accuracy
XMbp ib_dco en gc vss sg13_lv_nmos w=1u l=0.13u          ; en high connects the diode to the tail gate
XMbz gc enb vss vss sg13_lv_nmos w=0.3u l=0.13u          ; en low: tail gate to vss, core current off
XMdc vss gc vss vss sg13_lv_nmos w=10u l=8u              ; ~1 pF gate decoupling: without it the tail's 2f ripple rectified on gc and the frequency crept ~20 MHz over 25 ns (slow); with it, settled in 5 ns
Ccw_gc gc vss 3f                                         ; ~40 um of gate line to the tail
XMt tl gc vss vss sg13_lv_nmos w=1u l=0.5u m=52          ; tail 52 units = 1.3 mA: sets the swing; more lowers the AI's reactive share (B ~ I3/swing) and the AIC span
Ccw_tl tl vss 2f                                         ; ~20 um, tail to the pair's sources

* ---- negative-gm core
XMc1 tp tn tl vss sg13_lv_nmos w=12u l=0.13u             ; 12 um at 0.65 mA each: wider adds ~2 fF/um a side of tank C and costs range (24 um: -5 %); small-signal startup gain only 1.1-1.3 at the lowest-Q setting (budget 2.5: missed)
XMc2 tn tp tl vss sg13_lv_nmos w=12u l=0.13u

* ---- active-inductor bias: ib_ai (50 uA) -> gate line ga; unit 1/0.5 um = 25 uA
XMad ib_ai ib_ai vss vss sg13_lv_nmos w=1u l=0.5u m=2    ; diode, 2 units at 25 uA
XMap ib_ai en ga vss sg13_lv_nmos w=1u l=0.13u           ; en high connects the diode to the AI gate line
XMaz ga enb vss vss sg13_lv_nmos w=0.3u l=0.13u          ; en low: every AI current off
XMda vss ga vss vss sg13_lv_nmos w=5u l=8u               ; ~0.5 pF decoupling against the M3 tail's 2f ripple
Ccw_ga ga vss 5f                                         ; ~60 um of gate line to the AI mirrors

* ---- gm1: M1 pair, tank -> x (gates at the tank's DC level, vdd)
XM1t s1 ga vss vss sg13_lv_nmos w=1u l=0.5u m=20         ; 0.5 mA: M1 switches on the tank swing; x swings ~0.1-0.15 V a side, enough to switch M3
XM1a xp tp s1 vss sg13_lv_nmos w=12u l=0.13u             ; 12 um: its Cgd tp->xp offsets M3a's Cgd tn->xp (neutralisation, see M3)
XM1b xn tn s1 vss sg13_lv_nmos w=12u l=0.13u

* ---- x nodes: the gyrator's C (M3 gates, M1 drains) and its conductance
XM5p xp vss vdd vdd sg13_lv_pmos w=8u l=0.5u             ; triode load, gate at vss (the paper's M5): holds x ~0.1 V below vdd, defined with every bank off; its ~0.6 mS puts x at G/wC ~0.7, where FINE's conductance moves f more than the swing change it causes (a 2 um load reversed FINE's sense)
XM5n xn vss vdd vdd sg13_lv_pmos w=8u l=0.5u
XMpr vp ga vss vss sg13_lv_nmos w=1u l=0.5u m=2          ; 50 uA into the pMOS reference diode
XMpd vp vp vdd vdd sg13_lv_pmos w=1u l=0.5u m=4          ; pMOS diode, 4 units at 12.5 uA
XMLp xp vp vdd vdd sg13_lv_pmos w=1u l=0.5u m=13         ; 163 uA current-source load: carries most of M1's 250 uA so the triode load stays small (low loss)
XMLn xn vp vdd vdd sg13_lv_pmos w=1u l=0.5u m=13
Ccw_xp xp vss 2f                                         ; ~20 um from M1 drain to M3 gate and the banks
Ccw_xn xn vss 2f

* ---- AIF: binary pMOS triode conductances between xp and xn (no DC current)
XMaf0 xp aif0 xn vdd sg13_lv_pmos w=0.15u l=0.75u m=1    ; aif0 low: on, ~7 uS: one AIF step lower (4.0 MHz tt, 2.3 MHz slow; plan ~3)
XMaf1 xp aif1 xn vdd sg13_lv_pmos w=0.15u l=0.75u m=2    ; 2 units
XMaf2 xp aif2 xn vdd sg13_lv_pmos w=0.15u l=0.75u m=4    ; 4 units

* ---- FINE: tuning pMOS between xp and xn, conductance set by its gate vfg
XMt xp vfg xn vdd sg13_lv_pmos w=1.6u l=0.26u             ; 1.6/0.26 um: short L for conductance per gate area (x sees ~4 fF); triode over vfg = 0 ... 0.4 V
XRt vfg vss vss rppd w=0.5u l=12.2u                      ; ~6.4 kohm: ~0.6 mV a FINE LSB at GCB = 0 (0.094 uA); KDCO ~80 kHz/LSB at tt, so that slow keeps > +-3.5 MHz of reach
Ccw_vfg vfg vss 2f                                       ; ~20 um from the DAC to Mt's gate

* ---- FINE DAC reference vfp, unit current scaled by GCB
XMgb vfp ga vss vss sg13_lv_nmos w=1u l=0.5u m=1         ; base sink 25 uA into the pMOS diode
XMg0m g0 ga vss vss sg13_lv_nmos w=0.15u l=3.1u m=1      ; GCB sink unit ~0.6 uA (1/40 of the base): numerator of k
XMg0s vfp gcb0 g0 vss sg13_lv_nmos w=0.3u l=0.13u        ; gcb0 high adds 1 sink unit
XMg1m g1 ga vss vss sg13_lv_nmos w=0.15u l=3.1u m=2
XMg1s vfp gcb1 g1 vss sg13_lv_nmos w=0.3u l=0.13u
XMg2m g2 ga vss vss sg13_lv_nmos w=0.15u l=3.1u m=4
XMg2s vfp gcb2 g2 vss sg13_lv_nmos w=0.3u l=0.13u
XMg3m g3 ga vss vss sg13_lv_nmos w=0.15u l=3.1u m=8
XMg3s vfp gcb3 g3 vss sg13_lv_nmos w=0.3u l=0.13u
XMfd vfp vfp vdd vdd sg13_lv_pmos w=1u l=1u m=25         ; diode: 25 fixed units of 40 at GCB = 0 (25 uA / 40 = 0.63 uA a unit; a 0.15/1 cell unit gets 0.094 uA)
XMh0d vfp vfp h0 vdd sg13_lv_pmos w=1u l=1u m=1          ; switchable diode units: gcb high removes them (denominator of k)
XMh0s h0 gcb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; gcb0 high: 1 unit off
XMh1d vfp vfp h1 vdd sg13_lv_pmos w=1u l=1u m=2
XMh1s h1 gcb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMh2d vfp vfp h2 vdd sg13_lv_pmos w=1u l=1u m=4
XMh2s h2 gcb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMh3d vfp vfp h3 vdd sg13_lv_pmos w=1u l=1u m=8
XMh3s h3 gcb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; wider: carries 8 units
Ccw_vfp vfp vss 3f                                       ; ~40 um of reference line along the 19 cells

* ---- FINE cells: pMOS current units from vfp, switched onto vfg (FINE = fb + 16*cells)
XMfb0c fc0 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=1   ; binary cell 0: 1 LSB unit (0.15/1 um, 0.15 of a diode unit)
XMfb0s fc0 fb0 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fb0 high passes the cell current to vfg
XMfb1c fc1 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=2   ; binary cell 1: 2 LSB units (0.15/1 um, 0.15 of a diode unit)
XMfb1s fc1 fb1 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fb1 high passes the cell current to vfg
XMfb2c fc2 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=4   ; binary cell 2: 4 LSB units (0.15/1 um, 0.15 of a diode unit)
XMfb2s fc2 fb2 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fb2 high passes the cell current to vfg
XMfb3c fc3 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=8   ; binary cell 3: 8 LSB units (0.15/1 um, 0.15 of a diode unit)
XMfb3s fc3 fb3 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fb3 high passes the cell current to vfg
XMfu0c fuc0 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 0: 16 LSB units
XMfu0s fuc0 fu0 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu0 high passes the cell current to vfg
XMfu1c fuc1 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 1: 16 LSB units
XMfu1s fuc1 fu1 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu1 high passes the cell current to vfg
XMfu2c fuc2 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 2: 16 LSB units
XMfu2s fuc2 fu2 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu2 high passes the cell current to vfg
XMfu3c fuc3 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 3: 16 LSB units
XMfu3s fuc3 fu3 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu3 high passes the cell current to vfg
XMfu4c fuc4 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 4: 16 LSB units
XMfu4s fuc4 fu4 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu4 high passes the cell current to vfg
XMfu5c fuc5 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 5: 16 LSB units
XMfu5s fuc5 fu5 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu5 high passes the cell current to vfg
XMfu6c fuc6 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 6: 16 LSB units
XMfu6s fuc6 fu6 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu6 high passes the cell current to vfg
XMfu7c fuc7 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 7: 16 LSB units
XMfu7s fuc7 fu7 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu7 high passes the cell current to vfg
XMfu8c fuc8 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 8: 16 LSB units
XMfu8s fuc8 fu8 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu8 high passes the cell current to vfg
XMfu9c fuc9 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 9: 16 LSB units
XMfu9s fuc9 fu9 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu9 high passes the cell current to vfg
XMfu10c fuc10 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 10: 16 LSB units
XMfu10s fuc10 fu10 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu10 high passes the cell current to vfg
XMfu11c fuc11 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 11: 16 LSB units
XMfu11s fuc11 fu11 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu11 high passes the cell current to vfg
XMfu12c fuc12 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 12: 16 LSB units
XMfu12s fuc12 fu12 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu12 high passes the cell current to vfg
XMfu13c fuc13 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 13: 16 LSB units
XMfu13s fuc13 fu13 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu13 high passes the cell current to vfg
XMfu14c fuc14 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cell 14: 16 LSB units
XMfu14s fuc14 fu14 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; fu14 high passes the cell current to vfg
* ---- gm3: M3 pair, x -> tank, with AIC on its tail
XM3a tn xp s3 vss sg13_lv_nmos w=20u l=0.13u             ; 20 um: switches on ~0.13 V of x; its Cgd tn->xp is partly cancelled by M1a's tp->xp (with M1 at 4 um the AI's Q at 0.6-0.9 Vpk fell to 0.1-0.3)
XM3b tp xn s3 vss sg13_lv_nmos w=20u l=0.13u             ; drain on the far side: the loop tp -> xp -> tn closes with the sign that makes the current inductive
XM3t s3 ga vss vss sg13_lv_nmos w=1u l=0.5u m=40         ; AIC base 1.0 mA
XMc0m c0 ga vss vss sg13_lv_nmos w=1u l=0.5u m=18        ; aic0: +0.45 mA (~5 % step)
XMc0s s3 aic0 c0 vss sg13_lv_nmos w=4u l=0.13u           ; switch: ~25 mV drop at 0.45 mA
XMc1m c1 ga vss vss sg13_lv_nmos w=1u l=0.5u m=36        ; aic1: +0.9 mA
XMc1s s3 aic1 c1 vss sg13_lv_nmos w=8u l=0.13u
Ccw_s3 s3 vss 2f                                         ; ~20 um, tail to the pair's sources

* ---- CAP: binary differential MIM bank, tp - C - switch - C - tn; unit cell = 2 MIM, a 1.5 um
*      switch, two 0.15/3 um pull-ups and a 0.15/0.5 um pull-down; bit i = 2^i unit cells
* CAP bit 0: every device x1, so each parasitic is binary-weighted too (monotonic steps)
XCkp0 tp ka0 cap_cmim w=1.4u l=1.4u m=1 ; unit MIM 1.4x1.4 um = 3.2 fF; with its switch and pulls ~1.56 fF a side a code step (~14 MHz)
XCkn0 tn kb0 cap_cmim w=1.4u l=1.4u m=1
XMk0 ka0 cap0 kb0 vss sg13_lv_nmos w=1.5u l=0.13u m=1 ; switch 1.5 um a unit: Ron ~0.4 k, Q_switch ~30 against 3.2 fF
XMku0a ka0 cap0 vdd vdd sg13_lv_pmos w=0.15u l=3u m=1 ; off: inner node to vdd (switch at Vgs = -vdd, junctions reverse); L = 3 um: weak, ~1.5 uS of loss a unit (0.5 um cost 5 uS and bent the steps)
XMku0b kb0 cap0 vdd vdd sg13_lv_pmos w=0.15u l=3u m=1
XMkd0 ka0 cap0 vss vss sg13_lv_nmos w=0.15u l=0.5u m=1 ; on: inner nodes to vss, switch at Vgs = vdd
* CAP bit 1: every device x2, so each parasitic is binary-weighted too (monotonic steps)
XCkp1 tp ka1 cap_cmim w=1.4u l=1.4u m=2 ; unit MIM 1.4x1.4 um = 3.2 fF; with its switch and pulls ~1.56 fF a side a code step (~14 MHz)
XCkn1 tn kb1 cap_cmim w=1.4u l=1.4u m=2
XMk1 ka1 cap1 kb1 vss sg13_lv_nmos w=1.5u l=0.13u m=2 ; switch 1.5 um a unit: Ron ~0.4 k, Q_switch ~30 against 3.2 fF
XMku1a ka1 cap1 vdd vdd sg13_lv_pmos w=0.15u l=3u m=2 ; off: inner node to vdd (switch at Vgs = -vdd, junctions reverse); L = 3 um: weak, ~1.5 uS of loss a unit (0.5 um cost 5 uS and bent the steps)
XMku1b kb1 cap1 vdd vdd sg13_lv_pmos w=0.15u l=3u m=2
XMkd1 ka1 cap1 vss vss sg13_lv_nmos w=0.15u l=0.5u m=2 ; on: inner nodes to vss, switch at Vgs = vdd
* CAP bit 2: every device x4, so each parasitic is binary-weighted too (monotonic steps)
XCkp2 tp ka2 cap_cmim w=1.4u l=1.4u m=4 ; unit MIM 1.4x1.4 um = 3.2 fF; with its switch and pulls ~1.56 fF a side a code step (~14 MHz)
XCkn2 tn kb2 cap_cmim w=1.4u l=1.4u m=4
XMk2 ka2 cap2 kb2 vss sg13_lv_nmos w=1.5u l=0.13u m=4 ; switch 1.5 um a unit: Ron ~0.4 k, Q_switch ~30 against 3.2 fF
XMku2a ka2 cap2 vdd vdd sg13_lv_pmos w=0.15u l=3u m=4 ; off: inner node to vdd (switch at Vgs = -vdd, junctions reverse); L = 3 um: weak, ~1.5 uS of loss a unit (0.5 um cost 5 uS and bent the steps)
XMku2b kb2 cap2 vdd vdd sg13_lv_pmos w=0.15u l=3u m=4
XMkd2 ka2 cap2 vss vss sg13_lv_nmos w=0.15u l=0.5u m=4 ; on: inner nodes to vss, switch at Vgs = vdd
* CAP bit 3: every device x8, so each parasitic is binary-weighted too (monotonic steps)
XCkp3 tp ka3 cap_cmim w=1.4u l=1.4u m=8 ; unit MIM 1.4x1.4 um = 3.2 fF; with its switch and pulls ~1.56 fF a side a code step (~14 MHz)
XCkn3 tn kb3 cap_cmim w=1.4u l=1.4u m=8
XMk3 ka3 cap3 kb3 vss sg13_lv_nmos w=1.5u l=0.13u m=8 ; switch 1.5 um a unit: Ron ~0.4 k, Q_switch ~30 against 3.2 fF
XMku3a ka3 cap3 vdd vdd sg13_lv_pmos w=0.15u l=3u m=8 ; off: inner node to vdd (switch at Vgs = -vdd, junctions reverse); L = 3 um: weak, ~1.5 uS of loss a unit (0.5 um cost 5 uS and bent the steps)
XMku3b kb3 cap3 vdd vdd sg13_lv_pmos w=0.15u l=3u m=8
XMkd3 ka3 cap3 vss vss sg13_lv_nmos w=0.15u l=0.5u m=8 ; on: inner nodes to vss, switch at Vgs = vdd
* CAP bit 4: every device x16, so each parasitic is binary-weighted too (monotonic steps)
XCkp4 tp ka4 cap_cmim w=1.4u l=1.4u m=16 ; unit MIM 1.4x1.4 um = 3.2 fF; with its switch and pulls ~1.56 fF a side a code step (~14 MHz)
XCkn4 tn kb4 cap_cmim w=1.4u l=1.4u m=16
XMk4 ka4 cap4 kb4 vss sg13_lv_nmos w=1.5u l=0.13u m=16 ; switch 1.5 um a unit: Ron ~0.4 k, Q_switch ~30 against 3.2 fF
XMku4a ka4 cap4 vdd vdd sg13_lv_pmos w=0.15u l=3u m=16 ; off: inner node to vdd (switch at Vgs = -vdd, junctions reverse); L = 3 um: weak, ~1.5 uS of loss a unit (0.5 um cost 5 uS and bent the steps)
XMku4b kb4 cap4 vdd vdd sg13_lv_pmos w=0.15u l=3u m=16
XMkd4 ka4 cap4 vss vss sg13_lv_nmos w=0.15u l=0.5u m=16 ; on: inner nodes to vss, switch at Vgs = vdd
* ---- tank wiring (the ~40 fF of CML /2 and output-buffer input are outside)
Ccw_tp tp vss 5f                                         ; ~60 um of top-metal tank line: coil, core, bank, taps
Ccw_tn tn vss 5f
.ends leeway_dco_core
