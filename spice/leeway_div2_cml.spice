* leeway_div2_cml: CML master-slave divide-by-2 on the DCO tank
.subckt leeway_div2_cml vdd vss ip in ck2p ck2n en ib_div

* enable
XMEP en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u   ; static logic, size only for a clean edge
XMEN en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum width

* tail reference, x10 into each latch tail
XMSN ib_div en nd vss sg13_lv_nmos w=1u l=0.13u    ; series switch (NMOS half): en low opens the 50 uA leg
XMSP ib_div en_b nd vdd sg13_lv_pmos w=2u l=0.13u  ; series switch (PMOS half): passes the ~0.6 V port at slow where the NMOS alone is weak
XMD nd nd vss vss sg13_lv_nmos w=2u l=0.26u        ; diode, 50 uA at ~25 uA/um; 2x L for mirror matching and tail output resistance
XMDO nd en_b vss vss sg13_lv_nmos w=0.3u l=0.13u   ; en low: tail gates to vss, tails off
* clock bias
* The tank sits at vdd and the clock pair needs its gates near 0.9 V, so we
* AC-couple the tank and bias the gates from a replica of a clock device,
* which tracks their Vgs over the corners (0.87-0.92 V).
XRB1 vdd vbr vss rppd w=0.5u l=11u b=0                 ; ~5.7 kohm: sets the replica current, about 60 uA at tt
XMB vbr vbr vbl vss sg13_lv_nmos w=1u l=0.13u      ; replica of a clock device (6 um at 0.25 mA) at a similar current density
XRB2 vbl vbs vss rppd w=0.5u l=5u b=0                  ; ~2.6 kohm: lifts Vb by ~0.15 V, the tails' Vds
XMBS vbs en vss vss sg13_lv_nmos w=2u l=0.13u      ; en low: no current in the bias leg (Vb floats to vdd, tails are off)
XRGP vbr gp vss rppd w=0.5u l=38u b=0                  ; ~20 kohm to the clock gates: high-pass corner ~0.1 GHz, loss < 3 % at 3.3 GHz
XRGN vbr gn vss rppd w=0.5u l=38u b=0                  ; same, other side
* input coupling, top plate (PLUS) on the tank
XCCP ip gp cap_cmim w=5.5u l=5.5u                  ; 45 fF: ~0.6 of the tank swing reaches the gates (28 fF behind it); the tank sees ~16 fF + 2 fF wire
XCCN in gn cap_cmim w=5.5u l=5.5u                  ; same, other side

* master latch, tracks while gp is high
XM1 m1 gp t1 vss sg13_lv_nmos w=6u l=0.13u         ; clock switch (track): steers 0.5 mA from 0.37 V diff at the gate (slow); 9 fF gate
XM2 m2 gn t1 vss sg13_lv_nmos w=6u l=0.13u         ; clock switch (hold): same
XM3 qmn ck2n m1 vss sg13_lv_nmos w=24u l=0.13u     ; track pair: gain = (gm/Id)*swing/2 must be ~2: 24 um puts it near weak inversion (gm/Id ~ 10) and leaves headroom at 1.14 V
XM4 qmp ck2p m1 vss sg13_lv_nmos w=24u l=0.13u     ; track pair, other side
XM5 qmn qmp m2 vss sg13_lv_nmos w=16u l=0.13u      ; cross-coupled hold pair: loop gain ~1.5, 2/3 of the track pair to keep the output nodes light
XM6 qmp qmn m2 vss sg13_lv_nmos w=16u l=0.13u      ; cross-coupled hold pair
XMT1 t1 nd vss vss sg13_lv_nmos w=20u l=0.26u      ; tail 0.5 mA (x10 of the diode)
XRL1 vdd qmp vss rppd w=1u l=3u b=0                    ; load ~850 ohm: 0.43 V swing a side at 0.5 mA (gain needs the swing)
XRL2 vdd qmn vss rppd w=1u l=3u b=0                    ; load ~850 ohm

* slave latch, tracks while gn is high
XM7 s1 gn t2 vss sg13_lv_nmos w=6u l=0.13u         ; clock switch (track)
XM8 s2 gp t2 vss sg13_lv_nmos w=6u l=0.13u         ; clock switch (hold)
XM9 ck2n qmp s1 vss sg13_lv_nmos w=24u l=0.13u     ; track pair
XM10 ck2p qmn s1 vss sg13_lv_nmos w=24u l=0.13u    ; track pair
XM11 ck2n ck2p s2 vss sg13_lv_nmos w=16u l=0.13u   ; cross-coupled hold pair
XM12 ck2p ck2n s2 vss sg13_lv_nmos w=16u l=0.13u   ; cross-coupled hold pair
XMT2 t2 nd vss vss sg13_lv_nmos w=20u l=0.26u      ; tail 0.5 mA (x10 of the diode)
XRL3 vdd ck2p vss rppd w=1u l=3u b=0                   ; load ~850 ohm
XRL4 vdd ck2n vss rppd w=1u l=3u b=0                   ; load ~850 ohm

* wire loads, 0.2 fF/um
Ccw_ip ip vss 2f                                   ; tank tap to the coupling cap, ~10 um
Ccw_in in vss 2f                                   ; same, other side
Ccw_gp gp vss 1f                                   ; coupling cap to both clock gates, ~5 um
Ccw_gn gn vss 1f                                   ; same
Ccw_qmp qmp vss 1f                                 ; master to slave, ~5 um
Ccw_qmn qmn vss 1.5f                               ; same net, longer route, ~8 um (the unequal pair also starts the simulator off its symmetric point)
Ccw_ck2p ck2p vss 6f                               ; CK2 to leeway_div16_tspc's converter, ~30 um
Ccw_ck2n ck2n vss 6f                               ; same
.ends leeway_div2_cml
