* leeway_tdc: vernier time-to-digital converter, the loop's phase detector. It
* measures the lag of DIV_RT (stop) behind REF (start) on a 32-threshold
* thermometer: q_i high when stop lags start by more than the i-th threshold,
* about (i + 1) * dt plus a common offset; code = number of ones, 0 to 32.
* Budget (the architecture, the design notes): dt ~ 12 ps typical, <= 18 ps slow;
* DNL <= 0.5 LSB under mismatch, untrimmed; right sign for any lag within
* +-4 ns; outputs held until the delayed reset; <= 0.6 mW at 125 MHz typical.
*
* How it works
* - Two inverter lines of 32 stages: start runs on the slow line (each tap
*   loaded by a MIM capacitor), stop on the fast one; at tap k stop has gained
*   (k + 1) * dt on start. Taps alternate polarity: even taps rise on an event,
*   odd taps fall. One inverter per stage keeps the stop line's latency near
*   1 ns at typical (a buffer stage would double it).
* - An arbiter per tap decides which edge came first and latches it until the
*   clear: NMOS-input sense-amp latches on even taps (rising edges, nodes
*   precharged high), PMOS-input mirror latches on odd taps (falling edges,
*   nodes discharged low). The input device sits at the latch node, so the
*   first input to arrive moves its node at once; the cross-coupled pair
*   below it then shuts the other side. Each latch node carries the same load
*   (the loser side drives a dummy inverter), so neither side is favoured.
* - Start enters through NAND3(start, en, vdd); stop through
*   NAND3(stop, start, en): stop is launched no earlier than start, so a stop
*   that came before REF rose reads as lag 0 (code 0), and falling REF forces
*   the stop line idle, so a stop still high from a late DIV_RT (lag up to
*   +4 ns) cannot reach the next cycle's arbiters.
* - Delayed clear: the latches are cleared (pre high) from one long-L
*   inverter delay after rst rises (>= 200 ps at every corner: the logic's hold
*   margin) until both lines have returned idle and a second inverter delay
*   has passed, whichever is later. The clear thus needs no timing from the
*   logic except rst high while REF is low; the TDC re-arms by itself, before
*   REF rises, and a late rst fall does not delay start.
* - en low: pre held high, lines held idle, shared footer and header off:
*   leakage only, q low.
*
* Timing (the design notes): q valid one line traversal after the later edge
* (stop line 32 taps, about 1.0 ns typical, 1.5 ns slow); sampled by the logic
* on the falling REF edge; held until at least 200 ps after rst rises.
*
* Deviation from the plan: the lines use minimum length
* (0.13 um), not twice the minimum. At 0.26 um the fast line alone takes
* 32 x 75 ps = 2.4 ns at typical and the slow line 32 x 107+ ps = 3.4+ ns at
* slow, which leaves no time in the 4 ns REF-low phase to return the lines
* idle before the next edge, and breaks the 1 ns output latency; measured
* delay mismatch per stage is set by the kit's 2 nm length mismatch and came
* out about the same in picoseconds at either length.
*
* Transistors: lines 128, even-tap arbiters 16 x 12, odd-tap arbiters 16 x 14,
* control 40: 584 in all.
* Ports: vdd vss en start stop rst q0 ... q31

* ---------------------------------------------------------------------------
* Even-tap arbiter: a, b rise (a = start tap, b = stop tap). x, y precharged
* high while pre_n is low; the side whose input rises first pulls its node
* down and the cross-coupled pair keeps the other high. q = not x: high when
* start came first. vgn: shared footer, off during the clear.
.subckt leeway_tdc_arbn vdd vss a b q pre_n vgn
XMPX x pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; precharge: 10 fF node in < 100 ps, small so it loads x little
XMPY y pre_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; same as XMPX (symmetry)
XMCPX x y vdd vdd sg13_lv_pmos w=1.5u l=0.13u     ; keeps the loser high; 1.5 um: offset 0.4 ps rms with the rest
XMCPY y x vdd vdd sg13_lv_pmos w=1.5u l=0.13u     ; pair of XMCPX
XMIX x a nx vss sg13_lv_nmos w=3u l=0.13u         ; start input at the node: 3 um sets the offset (0.39 ps rms at 3 um, 0.49 at 2 um)
XMIY y b ny vss sg13_lv_nmos w=3u l=0.13u         ; stop input, equal to XMIX
XMCNX nx y vgn vss sg13_lv_nmos w=3u l=0.13u      ; cross-coupled below the input: shuts the loser's path; 3 um, as the input
XMCNY ny x vgn vss sg13_lv_nmos w=3u l=0.13u      ; pair of XMCNX
XMON q x vss vss sg13_lv_nmos w=0.3u l=0.13u      ; output inverter, drives ~8 fF to the logic in ~40 ps
XMOP q x vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; 2x NMOS width for equal edges
XMDN yd y vss vss sg13_lv_nmos w=0.3u l=0.13u     ; dummy of the output inverter on y: equal node loads, no built-in offset
XMDP yd y vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; dummy, PMOS half
Ccw_x x vss 0.5f                                  ; latch node wire, ~3 um
Ccw_y y vss 0.5f                                  ; latch node wire, ~3 um (mirror)
Ccw_q q vss 6f                                    ; output wire to the block edge, ~30 um
.ends leeway_tdc_arbn

* Odd-tap arbiter: a, b fall. x, y discharged low while pre is high; the side
* whose input falls first pulls its node up and the cross-coupled NMOS pair
* holds the other low. q = x through two inverters: high when start came
* first. vgp: shared header, off during the clear.
.subckt leeway_tdc_arbp vdd vss a b q pre vgp
XMDX x pre vss vss sg13_lv_nmos w=0.3u l=0.13u    ; discharge: 10 fF node in < 100 ps
XMDY y pre vss vss sg13_lv_nmos w=0.3u l=0.13u    ; same as XMDX (symmetry)
XMCNX x y vss vss sg13_lv_nmos w=1u l=0.13u       ; holds the loser low; 1 um: offset 0.57 ps rms with the rest
XMCNY y x vss vss sg13_lv_nmos w=1u l=0.13u       ; pair of XMCNX
XMIX x a nx vdd sg13_lv_pmos w=3u l=0.13u         ; start input at the node, 3 um: PMOS pull-up as fast as the NMOS side
XMIY y b ny vdd sg13_lv_pmos w=3u l=0.13u         ; stop input, equal to XMIX
XMCPX nx y vgp vdd sg13_lv_pmos w=2u l=0.13u      ; cross-coupled above the input: shuts the loser's path
XMCPY ny x vgp vdd sg13_lv_pmos w=2u l=0.13u      ; pair of XMCPX
XMO1N xb x vss vss sg13_lv_nmos w=0.15u l=0.13u   ; first output inverter, minimum: light load on x
XMO1P xb x vdd vdd sg13_lv_pmos w=0.3u l=0.13u    ; 2x NMOS width
XMO2N q xb vss vss sg13_lv_nmos w=0.3u l=0.13u    ; second output inverter, drives ~8 fF to the logic
XMO2P q xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; 2x NMOS width
XMDN yd y vss vss sg13_lv_nmos w=0.15u l=0.13u    ; dummy of the first output inverter on y: equal node loads
XMDP yd y vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; dummy, PMOS half
Ccw_x x vss 0.5f                                  ; latch node wire, ~3 um
Ccw_y y vss 0.5f                                  ; latch node wire, ~3 um (mirror)
Ccw_xb xb vss 0.3f                                ; between the output inverters, ~2 um
Ccw_q q vss 6f                                    ; output wire to the block edge, ~30 um
.ends leeway_tdc_arbp

* Two stages of both lines with their arbiters. si, pi: start and stop taps
* of the previous (odd) stage, idle high; so, po: this pair's odd taps.
.subckt leeway_tdc_pair vdd vss si so pi po qe qo pre pre_n vgn vgp
* start line (slow): equal inverters to the stop line, plus a MIM load per tap
XMSAN sa si vss vss sg13_lv_nmos w=2.5u l=0.13u   ; 2.5 um: large against the 5 fF arbiter input (stage mismatch ~1 ps rms, set mostly by length); 3 um would cost 0.05 mW more
XMSAP sa si vdd vdd sg13_lv_pmos w=5u l=0.13u     ; 2x NMOS width: rising and falling taps give the same step
XCSA sa vss cap_cmim w=2.6u l=2.6u                ; 10 fF MIM: sets dt (~11 ps typ); MIM matches to 0.4 %
XMSBN so sa vss vss sg13_lv_nmos w=2.5u l=0.13u   ; as XMSAN
XMSBP so sa vdd vdd sg13_lv_pmos w=5u l=0.13u     ; as XMSAP
XCSB so vss cap_cmim w=2.6u l=2.6u                ; as XCSA
* stop line (fast)
XMPAN pa pi vss vss sg13_lv_nmos w=2.5u l=0.13u   ; as the start line, no MIM
XMPAP pa pi vdd vdd sg13_lv_pmos w=5u l=0.13u     ; 2x NMOS width
XMPBN po pa vss vss sg13_lv_nmos w=2.5u l=0.13u   ; as XMPAN
XMPBP po pa vdd vdd sg13_lv_pmos w=5u l=0.13u     ; as XMPAP
* arbiters: even tap rises on an event, odd tap falls
XAE vdd vss sa pa qe pre_n vgn leeway_tdc_arbn
XAO vdd vss so po qo pre vgp leeway_tdc_arbp
* wires: the tap to its arbiter and on to the next stage
Ccw_sa sa vss 2.5f                                ; ~10 um of M2 plus the via stack to the MIM
Ccw_so so vss 2.5f                                ; as Ccw_sa
Ccw_pa pa vss 2f                                  ; ~10 um of M2
Ccw_po po vss 2f                                  ; as Ccw_pa
.ends leeway_tdc_pair

.subckt leeway_tdc vdd vss en start stop rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29
+ q30 q31
* input gates: equal NAND3s, the measured input at the top of each stack
XMGS1 s0 start gsa vss sg13_lv_nmos w=3u l=0.13u  ; start: 3 um in a stack of 3 drives the first 2.5/5 um inverter
XMGS2 gsa en gsb vss sg13_lv_nmos w=3u l=0.13u    ; en in the stack (held idle when low)
XMGS3 gsb vdd vss vss sg13_lv_nmos w=3u l=0.13u   ; tied on: same stack as the stop gate
XMGS4 s0 start vdd vdd sg13_lv_pmos w=3u l=0.13u  ; pull-up: 3 um, tap -1 rises (idle) in ~40 ps
XMGS5 s0 en vdd vdd sg13_lv_pmos w=3u l=0.13u     ; en low: tap -1 high, line idle
XMGS6 s0 vdd vdd vdd sg13_lv_pmos w=3u l=0.13u    ; tied off: same load as the stop gate
XMGP1 p0 stop gpa vss sg13_lv_nmos w=3u l=0.13u   ; stop: as XMGS1
XMGP2 gpa start gpb vss sg13_lv_nmos w=3u l=0.13u ; stop launched no earlier than start; idle while REF is low
XMGP3 gpb en vss vss sg13_lv_nmos w=3u l=0.13u    ; en
XMGP4 p0 stop vdd vdd sg13_lv_pmos w=3u l=0.13u   ; as XMGS4
XMGP5 p0 start vdd vdd sg13_lv_pmos w=3u l=0.13u  ; REF low: stop line idle
XMGP6 p0 en vdd vdd sg13_lv_pmos w=3u l=0.13u     ; en low: stop line idle
Ccw_s0 s0 vss 2f                                  ; ~10 um
Ccw_p0 p0 vss 2f                                  ; ~10 um
* 32 taps: 16 stage pairs
XP0 vdd vss s0 s1 p0 p1 q0 q1 pre pre_n vgn vgp leeway_tdc_pair
XP1 vdd vss s1 s2 p1 p2 q2 q3 pre pre_n vgn vgp leeway_tdc_pair
XP2 vdd vss s2 s3 p2 p3 q4 q5 pre pre_n vgn vgp leeway_tdc_pair
XP3 vdd vss s3 s4 p3 p4 q6 q7 pre pre_n vgn vgp leeway_tdc_pair
XP4 vdd vss s4 s5 p4 p5 q8 q9 pre pre_n vgn vgp leeway_tdc_pair
XP5 vdd vss s5 s6 p5 p6 q10 q11 pre pre_n vgn vgp leeway_tdc_pair
XP6 vdd vss s6 s7 p6 p7 q12 q13 pre pre_n vgn vgp leeway_tdc_pair
XP7 vdd vss s7 s8 p7 p8 q14 q15 pre pre_n vgn vgp leeway_tdc_pair
XP8 vdd vss s8 s9 p8 p9 q16 q17 pre pre_n vgn vgp leeway_tdc_pair
XP9 vdd vss s9 s10 p9 p10 q18 q19 pre pre_n vgn vgp leeway_tdc_pair
XP10 vdd vss s10 s11 p10 p11 q20 q21 pre pre_n vgn vgp leeway_tdc_pair
XP11 vdd vss s11 s12 p11 p12 q22 q23 pre pre_n vgn vgp leeway_tdc_pair
XP12 vdd vss s12 s13 p12 p13 q24 q25 pre pre_n vgn vgp leeway_tdc_pair
XP13 vdd vss s13 s14 p13 p14 q26 q27 pre pre_n vgn vgp leeway_tdc_pair
XP14 vdd vss s14 s15 p14 p15 q28 q29 pre pre_n vgn vgp leeway_tdc_pair
XP15 vdd vss s15 s16 p15 p16 q30 q31 pre pre_n vgn vgp leeway_tdc_pair
* delayed clear. d1b = rst inverted after ~0.25 ns (a long-L inverter, then
* two small ones that square its slow edge); d2 = rst again, ~0.35 ns after
* d1b (a second long-L inverter from d1, squared). d1b switches fully before
* d2 moves, so the hand-over between the two branches of the gate below
* leaves no gap: no clear glitch when rst falls.
XMD1N n1 rst vss vss sg13_lv_nmos w=0.15u l=0.7u   ; long L: q clears >= 200 ps after rst even at fast
XMD1P n1 rst vdd vdd sg13_lv_pmos w=0.15u l=0.7u   ; equal to XMD1N
XMD2N d1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; squares the slow edge of n1
XMD2P d1 n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; 2x NMOS width
XMD3N d1b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u   ; d1b: sharp, into the gate below
XMD3P d1b d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; 2x NMOS width
XMD4N n2 d1 vss vss sg13_lv_nmos w=0.15u l=2u      ; second delay, ~0.35 ns: the clear lasts at least that long
XMD4P n2 d1 vdd vdd sg13_lv_pmos w=0.15u l=2u      ; equal to XMD4N
XMD5N d2 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u    ; squares n2: d2 is sharp, the gate below switches cleanly
XMD5P d2 n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u    ; 2x NMOS width
* a = pre before its drivers = not(en and (d1b or (d2 and s16 and p16))):
* armed while rst has been low, or once both line ends are idle (high) and
* the clear has lasted d2 - d1
XMA1 a en am vss sg13_lv_nmos w=1u l=0.13u        ; series en
XMA2 am d1b vss vss sg13_lv_nmos w=1u l=0.13u     ; branch: rst low
XMA3 am d2 an vss sg13_lv_nmos w=1u l=0.13u       ; branch: clear long enough ...
XMA4 an s16 ao vss sg13_lv_nmos w=1u l=0.13u      ; ... and start line idle ...
XMA5 ao p16 vss vss sg13_lv_nmos w=1u l=0.13u     ; ... and stop line idle (1 um: 4 in series still pull a down in ~30 ps)
XMA6 a en vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; en low: pre high
XMA7 a d1b ap vdd sg13_lv_pmos w=1.2u l=0.13u     ; dual of the branches
XMA8 ap d2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u    ; dual
XMA9 ap s16 vdd vdd sg13_lv_pmos w=1.2u l=0.13u   ; dual; line-end loads equal on both lines
XMA10 ap p16 vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; dual
* drivers: a -> b -> pre -> pre_n, tapered 1x, 3x (pre first: odd arbiters
* clear one stage before the even ones and arm one stage before them)
XMBN b a vss vss sg13_lv_nmos w=1u l=0.13u        ; predriver: 6 um of gate in ~30 ps
XMBP b a vdd vdd sg13_lv_pmos w=2u l=0.13u        ; 2x NMOS width
XMQN pre b vss vss sg13_lv_nmos w=3u l=0.13u      ; pre: 32 discharge gates, the 16 um header and ~50 fF of wire, ~40 ps
XMQP pre b vdd vdd sg13_lv_pmos w=6u l=0.13u      ; 2x NMOS width
XMRN pre_n pre vss vss sg13_lv_nmos w=3u l=0.13u  ; pre_n: 32 precharge gates, the 8 um footer and ~50 fF, ~40 ps
XMRP pre_n pre vdd vdd sg13_lv_pmos w=6u l=0.13u  ; 2x NMOS width
XMFN vgn pre_n vss vss sg13_lv_nmos w=8u l=0.13u  ; shared footer of the even arbiters: one decides at a time, 8 um keeps vgn within ~20 mV
XMFP vgp pre vdd vdd sg13_lv_pmos w=16u l=0.13u   ; shared header of the odd arbiters, 2x for the PMOS
Ccw_pre pre vss 50f                               ; ~320 um along the 32 stages
Ccw_pren pre_n vss 50f                            ; ~320 um along the 32 stages
Ccw_vgn vgn vss 60f                               ; wide rail, ~320 um
Ccw_vgp vgp vss 60f                               ; wide rail, ~320 um
Ccw_a a vss 1f                                    ; local, ~5 um
Ccw_b b vss 1f                                    ; local, ~5 um
Ccw_n1 n1 vss 0.5f                                ; local, ~3 um
Ccw_d1 d1 vss 0.5f                                ; local, ~3 um
Ccw_n2 n2 vss 0.5f                                ; local, ~3 um
Ccw_d d1b vss 1f                                  ; local, ~5 um
Ccw_d2 d2 vss 1f                                  ; local, ~5 um
.ends leeway_tdc
