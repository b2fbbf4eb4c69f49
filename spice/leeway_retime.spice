* leeway_retime: DIV_RT from the divider on either CK2 edge

* One TSPC flop (Yuan-Svensson), positive edge: qb = ~d sampled at the rising
* ck; qb is driven while ck is high and held (dynamic) while ck is low.
.subckt leeway_retime_ff vdd vss ck d qb
XP1A a d vdd vdd sg13_lv_pmos w=1.2u l=0.13u        ; 2 PMOS in series, 3x the NMOS: x rises in time for a late falling d (setup)
XP1B x ck a vdd sg13_lv_pmos w=1.2u l=0.13u         ; clock gate of stage 1
XN1 x d vss vss sg13_lv_nmos w=0.4u l=0.13u         ; x pull-down
XP2 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; precharge of y while ck is low
XN2A y x b vss sg13_lv_nmos w=1.2u l=0.13u          ; discharge stack 2x stage 3's: y falls before qb's dip grows
XN2B b ck vss vss sg13_lv_nmos w=1.2u l=0.13u       ; same
XP3 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u          ; qb rise
XN3A qb ck c vss sg13_lv_nmos w=0.6u l=0.13u        ; half of stage 2's: a high qb dips to ~70 % of vdd while y falls (1.2 um: ~40 %)
XN3B c y vss vss sg13_lv_nmos w=0.6u l=0.13u        ; same
.ends leeway_retime_ff

.subckt leeway_retime vdd vss ck2c d psel q
* flop A, rising ck2c
XA vdd vss ck2c d qa leeway_retime_ff               ; qa = ~d
XIAP a1 qa vdd vdd sg13_lv_pmos w=1u l=0.13u        ; a1 = d as sampled: a static copy of the dynamic qa (drives B and the delay to the mux)
XIAN a1 qa vss vss sg13_lv_nmos w=0.5u l=0.13u      ; same
XA2P a2 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; A's way to the mux: two inverters, matched to ckb's extra two
XA2N a2 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u      ; same
XA3P a3 a2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; a3 = d as sampled, ~40 ps (slow) after a1
XA3N a3 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u      ; same
* flop B, falling ck2c
* B's clock (ckb) passes three inverters. The two extra ones here and the two
* on A's way to the mux (a3) cancel in psel's step and give B's setup from a1
* their delay, ~40 ps at slow.
XCK1P ck1 ck2c vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; ck1 = ~ck2c
XCK1N ck1 ck2c vss vss sg13_lv_nmos w=0.3u l=0.13u  ; same
XCK2P ck2 ck1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; delay stage, matched to A's (XA2)
XCK2N ck2 ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u   ; same
XCKP ckb ck2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; ckb: B's 4 clock gates (~4 fF)
XCKN ckb ck2 vss vss sg13_lv_nmos w=0.6u l=0.13u    ; same
XB vdd vss ckb a1 qbb leeway_retime_ff              ; qbb = ~d, half a period after qa
XIBP b1 qbb vdd vdd sg13_lv_pmos w=1u l=0.13u       ; b1 = d as re-sampled: static copy of the dynamic qbb
XIBN b1 qbb vss vss sg13_lv_nmos w=0.5u l=0.13u     ; same
* psel select
XPSP pselb psel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; pselb = ~psel: holds the tristate gates against m's coupling
XPSN pselb psel vss vss sg13_lv_nmos w=0.3u l=0.13u ; same
XTA1 ta a3 vdd vdd sg13_lv_pmos w=2u l=0.13u        ; A path, on while psel is low: m (~7 fF) in ~30 ps at tt
XTA2 m psel ta vdd sg13_lv_pmos w=2u l=0.13u        ; same
XTA3 m pselb tb vss sg13_lv_nmos w=1u l=0.13u       ; same
XTA4 tb a3 vss vss sg13_lv_nmos w=1u l=0.13u        ; same
XTB1 tc b1 vdd vdd sg13_lv_pmos w=2u l=0.13u        ; B path, on while psel is high
XTB2 m pselb tc vdd sg13_lv_pmos w=2u l=0.13u       ; same
XTB3 m psel td vss sg13_lv_nmos w=1u l=0.13u        ; same
XTB4 td b1 vss vss sg13_lv_nmos w=1u l=0.13u        ; same
XQP q m vdd vdd sg13_lv_pmos w=2u l=0.13u           ; DIV_RT driver: the TDC's stop (~10 fF) and ~20 um of wire
XQN q m vss vss sg13_lv_nmos w=1u l=0.13u           ; same
* wire loads, 0.2 fF/um
Ccw_q q vss 4f                                      ; DIV_RT to the TDC's stop input, ~20 um
Ccw_ckb ckb vss 1f                                  ; local, ~5 um
Ccw_a1 a1 vss 1f                                    ; local, ~5 um
Ccw_m m vss 0.5f                                    ; local, ~2 um
.ends leeway_retime
