* leeway_div16_tspc: CK2 to the CMOS clock ck2c and a TSPC Johnson divide-by-16

* One TSPC flop (Yuan-Svensson), positive edge: qb = ~d sampled at the rising
* ck; qb is driven while ck is high and held (dynamic) while ck is low.
.subckt leeway_div16_tspc_ff vdd vss ck d qb wn3=0.6u
* stage 1, transparent while ck is low: x = ~d
XP1A a d vdd vdd sg13_lv_pmos w=1.2u l=0.13u        ; 2 PMOS in series, 3x the NMOS: x rises in time for a late falling d (setup)
XP1B x ck a vdd sg13_lv_pmos w=1.2u l=0.13u         ; clock gate of stage 1
XN1 x d vss vss sg13_lv_nmos w=0.4u l=0.13u         ; x pull-down
* stage 2, precharged while ck is low, evaluates y = ~x at the rising ck
XP2 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; precharge: a whole half cycle (190 ps at 5.2 GHz in) to do it
XN2A y x b vss sg13_lv_nmos w=1.2u l=0.13u          ; discharge stack 2x stage 3's: y falls before qb's dip grows
XN2B b ck vss vss sg13_lv_nmos w=1.2u l=0.13u       ; same
* stage 3: qb = ~y while ck is high
XP3 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u          ; qb rise: the counter's clock-to-output
XN3A qb ck c vss sg13_lv_nmos w={wn3} l=0.13u      ; half of stage 2's: a high qb dips to ~70 % of vdd while y falls (1.2 um: ~40 %)
XN3B c y vss vss sg13_lv_nmos w={wn3} l=0.13u      ; same
.ends leeway_div16_tspc_ff

* One counter bit: flop and output stage. j = ~qb while run is high (tristate
* inverter), j = pre while run is low (transmission gate).
.subckt leeway_div16_tspc_bit vdd vss ck d run run_b pre j qb
XF vdd vss ck d qb leeway_div16_tspc_ff
XP4A e qb vdd vdd sg13_lv_pmos w=2.5u l=0.13u       ; tristate inverter: drives j (~10 fF wire to the logic, ~8 fF of gates) in ~60 ps at tt
XP4B j run_b e vdd sg13_lv_pmos w=2.5u l=0.13u      ; enabled while run is high
XN4B j run f vss sg13_lv_nmos w=1.5u l=0.13u        ; same
XN4A f qb vss vss sg13_lv_nmos w=1.5u l=0.13u       ; pull-down: j's first fall after the release must fit a CK2 period at slow
XP5 j run pre vdd sg13_lv_pmos w=0.3u l=0.13u       ; pass gate for pre while run is low: static load, small is enough
XN5 j run_b pre vss sg13_lv_nmos w=0.3u l=0.13u     ; same
.ends leeway_div16_tspc_bit

* Bit 5: the same with a majority stage 1, x = ~MAJ(d, e0, e5) (mirror gate,
* its pull-up behind the clock PMOS): the counter's self-correction.
.subckt leeway_div16_tspc_bitmaj vdd vss ck d e0 e5 run run_b pre j qb
XP1K v ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u       ; clock gate of stage 1: 3 PMOS in series at most, 1.2 um each
XP1A p1 d v vdd sg13_lv_pmos w=1.2u l=0.13u         ; pull-up ~d.~e0
XP1B x e0 p1 vdd sg13_lv_pmos w=1.2u l=0.13u        ; same
XP1C p2 d v vdd sg13_lv_pmos w=1.2u l=0.13u         ; pull-up (~d+~e0).~e5
XP1D p2 e0 v vdd sg13_lv_pmos w=1.2u l=0.13u        ; same
XP1E x e5 p2 vdd sg13_lv_pmos w=1.2u l=0.13u        ; same
XN1A n1 d vss vss sg13_lv_nmos w=0.6u l=0.13u       ; pull-down d.e0: 2 in series, 0.6 um each
XN1B x e0 n1 vss sg13_lv_nmos w=0.6u l=0.13u        ; same
XN1C n2 d vss vss sg13_lv_nmos w=0.6u l=0.13u       ; pull-down (d+e0).e5
XN1D n2 e0 vss vss sg13_lv_nmos w=0.6u l=0.13u      ; same
XN1E x e5 n2 vss sg13_lv_nmos w=0.6u l=0.13u        ; same
* stages 2 and 3 and the output stage as in leeway_div16_tspc_ff and _bit
XP2 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; precharge
XN2A y x b vss sg13_lv_nmos w=1.2u l=0.13u          ; discharge
XN2B b ck vss vss sg13_lv_nmos w=1.2u l=0.13u       ; same
XP3 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u          ; qb rise
XN3A qb ck c vss sg13_lv_nmos w=0.6u l=0.13u        ; qb fall, half of stage 2 (dip of qb)
XN3B c y vss vss sg13_lv_nmos w=0.6u l=0.13u        ; same
XP4A e qb vdd vdd sg13_lv_pmos w=2.5u l=0.13u       ; tristate inverter, enabled while run is high
XP4B j run_b e vdd sg13_lv_pmos w=2.5u l=0.13u      ; same
XN4B j run f vss sg13_lv_nmos w=1.5u l=0.13u        ; same
XN4A f qb vss vss sg13_lv_nmos w=1.5u l=0.13u       ; same
XP5 j run pre vdd sg13_lv_pmos w=0.3u l=0.13u       ; pass gate for pre while run is low
XN5 j run_b pre vss sg13_lv_nmos w=0.3u l=0.13u     ; same
.ends leeway_div16_tspc_bitmaj

.subckt leeway_div16_tspc vdd vss en ck2p ck2n rst_n pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 ck2c j0 j1 j2 j3 j4 j5 j6 j7 divout
* CML to CMOS
* An NMOS pair with a PMOS mirror and three inverters: the push-pull mirrors,
* R-loaded preamplifier, cross-coupled loads and AC-coupled inverters we tried
* each lost the duty or the toggle at slow, where CK2 is only +-0.13 V a side.
XMT t en vss vss sg13_lv_nmos w=1u l=0.5u            ; tail on en: ~0.1 mA running, off in standby; long L for less spread
XMA da ck2p t vss sg13_lv_nmos w=2u l=0.13u           ; input pair: ~40 uA/um, steered by +-0.13 V a side of CK2
XMB co ck2n t vss sg13_lv_nmos w=2u l=0.13u           ; same
XMPD da da vdd vdd sg13_lv_pmos w=2u l=0.13u          ; mirror diode
XMPO co da vdd vdd sg13_lv_pmos w=1.8u l=0.13u        ; mirror output 0.9x: equal inputs read low, so ck2c sits high while the ÷2 starts
XMPU da en vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; standby: mirror off
XMPK co en vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; standby: co high, so ck2c rests low and every flop's first two stages are static
XI1P c1 co vdd vdd sg13_lv_pmos w=1u l=0.13u          ; first inverter: squares co (swing t..vdd)
XI1N c1 co vss vss sg13_lv_nmos w=0.5u l=0.13u        ; same
XI2P c2 c1 vdd vdd sg13_lv_pmos w=3u l=0.13u          ; taper x3 to the driver
XI2N c2 c1 vss vss sg13_lv_nmos w=1.5u l=0.13u        ; same
XI3P ck2c c2 vdd vdd sg13_lv_pmos w=10u l=0.13u       ; ck2c driver: ~60 fF (9 flops here, 2 in leeway_retime, wire) in ~45 ps 10-90 % at tt
XI3N ck2c c2 vss vss sg13_lv_nmos w=5u l=0.13u        ; same

* run
* rst_n low sets run low at once; its release is sampled on ck2c. The flop
* samples ~rst_n, so its fast rising edge makes the release, and one NAND
* gives run_b within a CK2 period at slow.
XR1P rnb rst_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; rnb = ~rst_n
XR1N rnb rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
XS vdd vss ck2c rnb sq leeway_div16_tspc_ff         ; sq = rst_n sampled at the rising ck2c; its dip (to ~70 % of vdd) stays above the NAND's threshold
XR2A run_b sq vdd vdd sg13_lv_pmos w=1.5u l=0.13u   ; run_b = NAND(sq, rst_n): rst_n low forces it high at once
XR2B run_b rst_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; same
XR2C run_b sq r1 vss sg13_lv_nmos w=4u l=0.13u      ; 2 NMOS in series: run_b (8 tristate PMOS, 8 pass NMOS, ~30 fF) falls in ~40 ps at tt
XR2D r1 rst_n vss vss sg13_lv_nmos w=4u l=0.13u     ; same
XR3P run run_b vdd vdd sg13_lv_pmos w=5u l=0.13u    ; run to 8 tristate NMOS and 8 pass PMOS (~20 fF)
XR3N run run_b vss vss sg13_lv_nmos w=2.5u l=0.13u  ; same

* Johnson counter
* Bit 5 takes MAJ(j4, j0, j5) for j4: the same on the 16 Johnson states, and
* every one of the 256 states reaches the cycle within 13 clocks.
XJ7I j7n j7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; ~j7 for bit 0
XJ7J j7n j7 vss vss sg13_lv_nmos w=0.3u l=0.13u     ; same
XB0 vdd vss ck2c j7n run run_b pre0 j0 q0 leeway_div16_tspc_bit
XB1 vdd vss ck2c j0 run run_b pre1 j1 q1 leeway_div16_tspc_bit
XB2 vdd vss ck2c j1 run run_b pre2 j2 q2 leeway_div16_tspc_bit
XB3 vdd vss ck2c j2 run run_b pre3 j3 q3 leeway_div16_tspc_bit
XB4 vdd vss ck2c j3 run run_b pre4 j4 q4 leeway_div16_tspc_bit
XB5 vdd vss ck2c j4 j0 j5 run run_b pre5 j5 q5 leeway_div16_tspc_bitmaj
XB6 vdd vss ck2c j5 run run_b pre6 j6 q6 leeway_div16_tspc_bit
XB7 vdd vss ck2c j6 run run_b pre7 j7 q7 leeway_div16_tspc_bit

* divout
* q7 through three stages puts divout's edges ~110 ps (fast) to ~260 ps
* (slow) after the rising ck2c, inside the retime flop's window. In standby
* the flops' outputs float (ck2c low), so the first stage is a NAND with en
* and divout rests high.
XD1P d1 q7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; d1 = j7 as held in flop 7; small load on q7
XD1E d1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; standby: d1 high
XD1N d1 q7 d0 vss sg13_lv_nmos w=0.6u l=0.13u         ; 2 NMOS in series at 2x
XD1M d0 en vss vss sg13_lv_nmos w=0.6u l=0.13u        ; same
XD2P d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; delay stage, ~20 ps at fast (hold at fast)
XD2N d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u        ; same
XD3P divout d2 vdd vdd sg13_lv_pmos w=1u l=0.13u      ; divout driver: retime's flop A and ~10 um of wire (~4 fF)
XD3N divout d2 vss vss sg13_lv_nmos w=0.5u l=0.13u    ; same

* wire loads, 0.2 fF/um
Ccw_ck2c ck2c vss 12f                               ; ck2c along 9 flops and to leeway_retime, ~60 um
Ccw_j0 j0 vss 10f                                   ; each j to the logic's synchroniser and the next bit, ~50 um
Ccw_j1 j1 vss 10f                                   ; same
Ccw_j2 j2 vss 10f                                   ; same
Ccw_j3 j3 vss 10f                                   ; same
Ccw_j4 j4 vss 10f                                   ; same
Ccw_j5 j5 vss 10f                                   ; same
Ccw_j6 j6 vss 10f                                   ; same
Ccw_j7 j7 vss 10f                                   ; same
Ccw_runb run_b vss 4f                               ; along 8 bits, ~20 um
Ccw_run run vss 4f                                  ; same
Ccw_divout divout vss 2f                            ; to leeway_retime, ~10 um
Ccw_co co vss 1f                                    ; converter, local
.ends leeway_div16_tspc
