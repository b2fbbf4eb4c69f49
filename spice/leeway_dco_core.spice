* leeway_dco_core: NMOS negative-gm core with gyrator-C active inductor, MIM bank and tuning banks (coil outside)
.subckt leeway_dco_core vdd vss tp tn en ib_dco ib_ai aic0 aic1 cap0 cap1 cap2 cap3 cap4 aif0 aif1 aif2 fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 gcb0 gcb1 gcb2 gcb3

* enable
XMen1 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; minimum inverter: drives only three pull-down gates
XMen2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* core bias
XMbd ib_dco ib_dco vss vss sg13_lv_nmos w=1u l=0.5u m=2  ; diode, 2 units at 25 uA; L = 0.5 um for mirror accuracy
XMbp ib_dco en gc vss sg13_lv_nmos w=2u l=0.13u          ; transmission gate: an nMOS pass alone sat at Vgs ~0.5 V (slow) and left gc creeping for 50 ns
XMbq ib_dco enb gc vdd sg13_lv_pmos w=2u l=0.13u
XMbz gc enb vss vss sg13_lv_nmos w=0.3u l=0.13u          ; en low: tail gate to vss, core current off
XMdc vss gc vss vss sg13_lv_nmos w=10u l=8u              ; ~1 pF gate decoupling against the tail's 2f ripple
Ccw_gc gc vss 3f                                         ; ~40 um of gate line to the tail
XMt tl gc vss vss sg13_lv_nmos w=1u l=0.5u m=52          ; tail, 25 uA a unit: sets the swing; more lowers the AI's reactive share (B ~ I3/swing), so range and KDCO
Ccw_tl tl vss 2f                                         ; ~20 um, tail to the pair's sources

* negative-gm pair
XMc1 tp tn tl vss sg13_lv_nmos w=12u l=0.13u             ; 12 um at 0.65 mA each: wider adds ~2 fF/um a side of tank C and costs range
XMc2 tn tp tl vss sg13_lv_nmos w=12u l=0.13u

* active-inductor bias
XMad ib_ai ib_ai vss vss sg13_lv_nmos w=1u l=0.5u m=2    ; diode, 2 units at 25 uA
XMap ib_ai en ga vss sg13_lv_nmos w=2u l=0.13u          ; transmission gate, as on gc
XMaq ib_ai enb ga vdd sg13_lv_pmos w=2u l=0.13u
XMaz ga enb vss vss sg13_lv_nmos w=0.3u l=0.13u          ; en low: every AI current off
XMda vss ga vss vss sg13_lv_nmos w=5u l=8u               ; ~0.5 pF decoupling against the M3 tail's 2f ripple
Ccw_ga ga vss 5f                                         ; ~60 um of gate line to the AI mirrors

* gm1: tank to x
XM1ta s1a ga vss vss sg13_lv_nmos w=1u l=0.5u m=10       ; 0.25 mA a side
XM1tb s1b ga vss vss sg13_lv_nmos w=1u l=0.5u m=10
XR1d s1a s1b vss rppd w=2u l=7u                          ; ~0.94 kohm degeneration: lowers the AI's small-signal loss at start-up while the tank swing still steers all of M1's current
XM1a xp tp s1a vss sg13_lv_nmos w=12u l=0.13u            ; 12 um: its Cgd tp->xp offsets M3a's Cgd tn->xp (neutralisation)
XM1b xn tn s1b vss sg13_lv_nmos w=12u l=0.13u

* x nodes
XM5p xp vss vdd vdd sg13_lv_pmos w=16u l=0.5u            ; triode load, gate at vss: keeps x lossy enough that FINE stays monotonic up to GCB 15 (8 um gave 5-16 kHz/LSB at slow on the real bias)
XM5n xn vss vdd vdd sg13_lv_pmos w=16u l=0.5u
XMpr vp ga vss vss sg13_lv_nmos w=1u l=0.5u m=2          ; 50 uA into the pMOS reference diode
XMpd vp vp vdd vdd sg13_lv_pmos w=1u l=0.5u m=4          ; pMOS diode, 4 units at 12.5 uA
XMLp xp vp vdd vdd sg13_lv_pmos w=1u l=0.5u m=13         ; 163 uA current-source load: carries most of M1's 250 uA so the triode load stays small (low loss)
XMLn xn vp vdd vdd sg13_lv_pmos w=1u l=0.5u m=13
Ccw_xp xp vss 2f                                         ; ~20 um from M1 drain to M3 gate and the banks
Ccw_xn xn vss 2f

* AIF
XMaf0 xp aif0 xn vdd sg13_lv_pmos w=0.35u l=0.75u m=1    ; aif0 low: one unit on, one AIF step lower; 0.35 um so AIF spans 1.5 CAP steps at slow
XMaf1 xp aif1 xn vdd sg13_lv_pmos w=0.35u l=0.75u m=2    ; 2 units
XMaf2 xp aif2 xn vdd sg13_lv_pmos w=0.35u l=0.75u m=4    ; 4 units

* FINE tuning device
XMtune xp vfg xn vdd sg13_lv_pmos w=1.6u l=0.26u         ; FINE's conductance at x, triode over vfg = 0 ... 0.4 V; short L for conductance per gate area
XRt vfg vss vss rppd w=1u l=8.6u                          ; ~2.3 kohm: ~0.7 mV a FINE LSB at GCB 0
Ccw_vfg vfg vss 2f                                       ; ~20 um from the DAC to Mt's gate

* FINE DAC reference and GCB
XMgb vfp ga vss vss sg13_lv_nmos w=1u l=0.5u m=2         ; 50 uA into the pMOS diode, whose unit count GCB divides: k = 25/(25 - GCB); at 25 uA vfp took ~4 ns to settle after a GCB step
XMgx gx ga vss vss sg13_lv_nmos w=0.4u l=0.5u            ; +10 uA at AIC 0 and 1, where the smaller AI current gives less frequency a FINE LSB
XMgs vfp aic1b gx vss sg13_lv_nmos w=0.3u l=0.13u
XMi1p aic1b aic1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMi1n aic1b aic1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMfd vfp vfp vdd vdd sg13_lv_pmos w=1u l=1u m=10         ; 10 fixed units of 25 at GCB 0; nominal k(1) 1.042, k(15) 2.5, low because Mt's convex conductance raises the measured first step and k(15)
XMh0d vfp vfp h0 vdd sg13_lv_pmos w=1u l=1u m=1          ; switchable diode units: gcb high removes them
XMh0s h0 gcb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; gcb0 high: 1 unit off; switch widths follow the units (one 0.6 um switch for 8 units bent k at every carry)
XMh0z h0 gcb0 vss vss sg13_lv_nmos w=0.15u l=0.13u        ; gcb high also pulls the unit's source low, so it stops at once
XMh1d vfp vfp h1 vdd sg13_lv_pmos w=1u l=1u m=2
XMh1s h1 gcb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMh1z h1 gcb1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMh2d vfp vfp h2 vdd sg13_lv_pmos w=1u l=1u m=4
XMh2s h2 gcb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMh2z h2 gcb2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMh3d vfp vfp h3 vdd sg13_lv_pmos w=1u l=1u m=8
XMh3s h3 gcb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMh3z h3 gcb3 vss vss sg13_lv_nmos w=0.15u l=0.13u
Ccw_vfp vfp vss 3f                                       ; ~40 um of reference line along the 19 cells

* FINE cells (FINE = fb + 16 * cells on)
XMfb0c fc0 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=1   ; binary cell 0: 1 LSB unit (0.15 of a diode unit)
XMfb0s fc0 fb0 vfg vss sg13_lv_nmos w=0.3u l=0.13u ; high passes the cell current to vfg
XMfb1c fc1 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=2
XMfb1s fc1 fb1 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfb2c fc2 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=4
XMfb2s fc2 fb2 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfb3c fc3 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=8
XMfb3s fc3 fb3 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu0c fuc0 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16 ; unary cells: 16 LSB units each
XMfu0s fuc0 fu0 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu1c fuc1 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu1s fuc1 fu1 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu2c fuc2 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu2s fuc2 fu2 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu3c fuc3 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu3s fuc3 fu3 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu4c fuc4 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu4s fuc4 fu4 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu5c fuc5 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu5s fuc5 fu5 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu6c fuc6 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu6s fuc6 fu6 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu7c fuc7 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu7s fuc7 fu7 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu8c fuc8 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu8s fuc8 fu8 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu9c fuc9 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu9s fuc9 fu9 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu10c fuc10 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu10s fuc10 fu10 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu11c fuc11 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu11s fuc11 fu11 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu12c fuc12 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu12s fuc12 fu12 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu13c fuc13 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu13s fuc13 fu13 vfg vss sg13_lv_nmos w=0.3u l=0.13u
XMfu14c fuc14 vfp vdd vdd sg13_lv_pmos w=0.15u l=1u m=16
XMfu14s fuc14 fu14 vfg vss sg13_lv_nmos w=0.3u l=0.13u

* gm3: x to tank, AIC on its tail
XM3a tn xp s3 vss sg13_lv_nmos w=20u l=0.13u             ; 20 um: switches on ~0.13 V of x; its Cgd tn->xp is partly cancelled by M1a's tp->xp
XM3b tp xn s3 vss sg13_lv_nmos w=20u l=0.13u             ; drain on the far side: the loop tp -> xp -> tn closes with the sign that makes the current inductive
XM3t s3 ga vss vss sg13_lv_nmos w=1u l=0.5u m=40         ; AIC base 1.0 mA
XMc0m c0 ga vss vss sg13_lv_nmos w=1u l=0.5u m=18        ; aic0: +0.45 mA
XMc0s s3 aic0 c0 vss sg13_lv_nmos w=4u l=0.13u           ; switch: ~25 mV drop at 0.45 mA
XMc1m c1 ga vss vss sg13_lv_nmos w=1u l=0.5u m=36        ; aic1: +0.9 mA
XMc1s s3 aic1 c1 vss sg13_lv_nmos w=8u l=0.13u
Ccw_s3 s3 vss 2f                                         ; ~20 um, tail to the pair's sources

* CAP bank
* Every device of bit i is 2^i unit cells, parasitics included, so the steps stay monotonic.
* CAP bit 0
XCkp0 tp ka0 cap_cmim w=1.25u l=1.25u m=1 ; unit MIM 1.25 x 1.25 um, ~2.5 fF: ~11 MHz a code step at slow
XCkn0 tn kb0 cap_cmim w=1.25u l=1.25u m=1
XMk0 ka0 cap0 kb0 vss sg13_lv_nmos w=1.5u l=0.13u m=1 ; switch 1.5 um a unit: Ron ~0.4 kohm
XMku0a ka0 cap0 vdd vdd sg13_lv_pmos w=0.15u l=3u m=1 ; off: inner nodes to vdd. L = 3 um keeps the loss ~1.5 uS a unit, but a CAP change then settles over ~10-20 ns
XMku0b kb0 cap0 vdd vdd sg13_lv_pmos w=0.15u l=3u m=1
XMkd0 ka0 cap0 vss vss sg13_lv_nmos w=0.15u l=0.5u m=1 ; on: inner nodes to vss
* CAP bit 1
XCkp1 tp ka1 cap_cmim w=1.25u l=1.25u m=2
XCkn1 tn kb1 cap_cmim w=1.25u l=1.25u m=2
XMk1 ka1 cap1 kb1 vss sg13_lv_nmos w=1.5u l=0.13u m=2
XMku1a ka1 cap1 vdd vdd sg13_lv_pmos w=0.15u l=3u m=2
XMku1b kb1 cap1 vdd vdd sg13_lv_pmos w=0.15u l=3u m=2
XMkd1 ka1 cap1 vss vss sg13_lv_nmos w=0.15u l=0.5u m=2
* CAP bit 2
XCkp2 tp ka2 cap_cmim w=1.25u l=1.25u m=4
XCkn2 tn kb2 cap_cmim w=1.25u l=1.25u m=4
XMk2 ka2 cap2 kb2 vss sg13_lv_nmos w=1.5u l=0.13u m=4
XMku2a ka2 cap2 vdd vdd sg13_lv_pmos w=0.15u l=3u m=4
XMku2b kb2 cap2 vdd vdd sg13_lv_pmos w=0.15u l=3u m=4
XMkd2 ka2 cap2 vss vss sg13_lv_nmos w=0.15u l=0.5u m=4
* CAP bit 3
XCkp3 tp ka3 cap_cmim w=1.25u l=1.25u m=8
XCkn3 tn kb3 cap_cmim w=1.25u l=1.25u m=8
XMk3 ka3 cap3 kb3 vss sg13_lv_nmos w=1.5u l=0.13u m=8
XMku3a ka3 cap3 vdd vdd sg13_lv_pmos w=0.15u l=3u m=8
XMku3b kb3 cap3 vdd vdd sg13_lv_pmos w=0.15u l=3u m=8
XMkd3 ka3 cap3 vss vss sg13_lv_nmos w=0.15u l=0.5u m=8
* CAP bit 4
XCkp4 tp ka4 cap_cmim w=1.25u l=1.25u m=16
XCkn4 tn kb4 cap_cmim w=1.25u l=1.25u m=16
XMk4 ka4 cap4 kb4 vss sg13_lv_nmos w=1.5u l=0.13u m=16
XMku4a ka4 cap4 vdd vdd sg13_lv_pmos w=0.15u l=3u m=16
XMku4b kb4 cap4 vdd vdd sg13_lv_pmos w=0.15u l=3u m=16
XMkd4 ka4 cap4 vss vss sg13_lv_nmos w=0.15u l=0.5u m=16
* tank wiring
Ccw_tp tp vss 5f                                         ; ~60 um of top-metal tank line: coil, core, bank, taps
Ccw_tn tn vss 5f
.ends leeway_dco_core
