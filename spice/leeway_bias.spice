* leeway_bias: the loop's only current reference. A constant-gm (beta-multiplier)
* core on an rppd resistor sets gm = 1/R independent of supply; PMOS mirrors
* from vdd source 50 uA into each consumer's diode-connected NMOS (the design notes:
* the port sits at that diode's Vgs, about 0.4 to 0.7 V). A weak start-up
* branch pulls the core out of its zero-current state and then switches off.
* No enable: the bias stays on in standby, so a wake never waits for it.
* Budget (the architecture, Blocks): <= 0.4 mW at typical; every output within
* 1 % of its final value 1 us after power-up (vdd ramped in 100 ns).
* Currents: core 2 x 25 uA, outputs 4 x 50 uA, start-up < 1 uA
* -> 0.25 mA, 0.30 mW at 1.2 V.
* Transistors: 11 instances (core 4, start-up 3, output mirrors 4).
* Ports: vdd vss ib_dco ib_ai ib_div ib_buf
.subckt leeway_bias vdd vss ib_dco ib_ai ib_div ib_buf

* constant-gm core: I = 2/(un Cox (W/L)1 R^2) (1 - 1/sqrt(K))^2, K = 4
XMN1 vn vn vss vss sg13_lv_nmos w=4u l=2u        ; diode; Vgs ~0.50 V at 25 uA, l=2u: low lambda so MN1/MN2 Vds mismatch (0.50/0.54 V) costs < 1 %
XMN2 vpd vn vrs vss sg13_lv_nmos w=4u l=2u m=4   ; K = 4 units of MN1: 25 uA with 0.14 V across R; units for matching
XRS vrs vss vss rppd w=1u l=20.4u                ; ~5.4 kOhm (20.4 sq x 260 Ohm + heads): sets 25 uA a branch at tt; rppd tc ~170 ppm/K
XMP1 vn vpd vdd vdd sg13_lv_pmos w=7.5u l=1.5u m=2  ; 25 uA into MN1; Vsg ~0.6 V; l=1.5u: rout ~350 kOhm at the outputs, yet gate area small enough to settle in ~0.25 us
XMP2 vpd vpd vdd vdd sg13_lv_pmos w=7.5u l=1.5u m=2 ; diode of the PMOS mirror, 25 uA, same unit as every output
Ccw_vpd vpd vss 6f                               ; wire: PMOS gate line along the 6 mirror devices, ~40 um
* no separate gate filter: the ~2 pF of mirror gate area on vpd puts its pole at gm(MP2)/C ~ 20 MHz

* start-up: MS1 holds su high while the core is off, MS3 then pulls current from
* the PMOS gate into the NMOS diode; once vn rises MS2 pulls su to vss and MS3
* is off (Vgs = -vn), so nothing flows in the running state but MS1's trickle.
XMS1 su vss vdd vdd sg13_lv_pmos w=0.15u l=3u    ; weak pull-up, minimum w: ~1 uA always (the start-up's whole running cost)
XMS2 su vn vss vss sg13_lv_nmos w=1u l=0.5u      ; sinks >10x MS1's trickle once vn > ~0.35 V, so su < 0.05 V in operation
XMS3 vpd su vn vss sg13_lv_nmos w=2u l=0.13u     ; kick: tens of uA from vpd into vn while su is high; off when running (Vgs = su - vn < -0.4 V)
Ccw_su su vss 1f                                 ; wire, ~5 um

* output mirrors: each twice the diode MP2 (4 units of 12.5 uA) = 50 uA
XMO1 ib_dco vpd vdd vdd sg13_lv_pmos w=7.5u l=1.5u m=4 ; 50 uA, 4 units of 12.5 uA: twice MP2; Vsd at a 0.8 V port (0.34 V at 1.14 V) stays above Vdsat
XMO2 ib_ai  vpd vdd vdd sg13_lv_pmos w=7.5u l=1.5u m=4 ; 50 uA, as MO1
XMO3 ib_div vpd vdd vdd sg13_lv_pmos w=7.5u l=1.5u m=4 ; 50 uA, as MO1
XMO4 ib_buf vpd vdd vdd sg13_lv_pmos w=7.5u l=1.5u m=4 ; 50 uA, as MO1
Ccw_dco ib_dco vss 15f                           ; wire to the DCO core tail mirror, ~100 um
Ccw_ai  ib_ai  vss 15f                           ; wire to the active-inductor bias, ~100 um
Ccw_div ib_div vss 22f                           ; wire to the CML divide-by-2, ~150 um
Ccw_buf ib_buf vss 22f                           ; wire to the output buffer, ~150 um
.ends leeway_bias
