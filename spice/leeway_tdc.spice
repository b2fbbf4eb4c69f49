* leeway_tdc: 32-stage vernier TDC, DIV_RT (stop) against REF (start)

* Rising-tap arbiter (even taps): a = start tap, b = stop tap, idle low.
* x = nand(a, y), y = nand(b, x); q = not x: high when start rose first.
.subckt leeway_tdc_arbr vdd vss a b q
XMNA x a nx vss sg13_lv_nmos w=1u l=0.13u         ; input at the node: moves x as soon as a rises; 1 um: offset ~0.5 ps rms
XMNY nx y vss vss sg13_lv_nmos w=1u l=0.13u       ; cross-coupled, rail side: on when idle (nx tied to vss, no memory)
XMPA x a vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; pull-up of the NAND; only restores x on the clear, kept small (tap load)
XMPY x y vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; holds the loser's side high
XMNB y b ny vss sg13_lv_nmos w=1u l=0.13u         ; mirror of XMNA (stop side)
XMNX ny x vss vss sg13_lv_nmos w=1u l=0.13u       ; mirror of XMNY
XMPB y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; mirror of XMPA
XMPX y x vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; mirror of XMPY
XMON q x vss vss sg13_lv_nmos w=0.3u l=0.13u      ; output inverter: q low when idle; drives ~8 fF in ~40 ps
XMOP q x vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; 2x NMOS width
XCY y vss cap_cmim w=1.14u l=1.14u                ; 1.9 fF MIM (minimum size): stands for the output inverter's gate on x, so neither side is favoured
Ccw_x x vss 0.5f                                  ; latch node wire, ~3 um
Ccw_y y vss 0.5f                                  ; latch node wire, ~3 um (mirror)
Ccw_q q vss 6f                                    ; output wire to the block edge, ~30 um
.ends leeway_tdc_arbr

* Falling-tap arbiter (odd taps): a = start tap, b = stop tap, idle high.
* x = nor(a, y), y = nor(b, x); q = x through two inverters: high when start fell first.
.subckt leeway_tdc_arbf vdd vss a b q
XMPA x a px vdd sg13_lv_pmos w=2u l=0.13u         ; input at the node; in a 2-stack: about the NAND side's pull-down
XMPY px y vdd vdd sg13_lv_pmos w=2u l=0.13u       ; cross-coupled, rail side: on when idle (px tied to vdd, no memory)
XMNA x a vss vss sg13_lv_nmos w=0.5u l=0.13u      ; pull-down of the NOR; only restores x on the clear
XMNY x y vss vss sg13_lv_nmos w=0.5u l=0.13u      ; holds the loser's side low
XMPB y b py vdd sg13_lv_pmos w=2u l=0.13u         ; mirror of XMPA (stop side)
XMPX py x vdd vdd sg13_lv_pmos w=2u l=0.13u       ; mirror of XMPY
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u      ; mirror of XMNA
XMNX y x vss vss sg13_lv_nmos w=0.5u l=0.13u      ; mirror of XMNY
XMB1N xb x vss vss sg13_lv_nmos w=0.3u l=0.13u     ; output buffer: the logic's load and the output wire stay off the latch
XMB1P xb x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMB2N q xb vss vss sg13_lv_nmos w=0.3u l=0.13u     ; drives ~8 fF in ~40 ps
XMB2P q xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XCY y vss cap_cmim w=1.14u l=1.14u                ; 1.9 fF MIM (minimum size): stands for the buffer's gate on x, as in the rising-tap arbiter
Ccw_x x vss 0.5f                                  ; latch node wire, ~3 um
Ccw_y y vss 0.5f                                  ; latch node wire, ~3 um (mirror)
Ccw_xb xb vss 0.3f                                ; ~2 um
Ccw_q q vss 6f                                    ; output wire to the block edge, ~30 um
.ends leeway_tdc_arbf

* Two stages of both lines with their arbiters. si, pi: start and stop taps
* of the previous (odd) stage, idle high; sa, pa: this pair's even taps;
* so, po: its odd taps.
.subckt leeway_tdc_pair vdd vss si sa so pi pa po qe qo
* start line (slow): equal inverters to the stop line, plus a MIM load per tap
XMSAN sa si vss vss sg13_lv_nmos w=2.5u l=0.13u   ; 2.5 um: large against the arbiter input (stage mismatch ~1 ps rms, set mostly by length)
XMSAP sa si vdd vdd sg13_lv_pmos w=5u l=0.13u     ; 2x NMOS width: rising and falling taps give about the same step
XCSA sa vss cap_cmim w=2.5u l=2.5u                ; 9.2 fF MIM: even stage, 18 % above the mean 7.8 fF (dt ~10.5 ps typ); with XCSB it sets dt; MIM matches to 0.4 %
XMSBN so sa vss vss sg13_lv_nmos w=2.5u l=0.13u   ; as XMSAN
XMSBP so sa vdd vdd sg13_lv_pmos w=5u l=0.13u     ; as XMSAP
XCSB so vss cap_cmim w=2.08u l=2.08u              ; 6.4 fF MIM: odd stage, 18 % below the mean: the NOR2 (odd) arbiters flip ~2.2 ps (0.2 LSB) later than the NAND2 ones (tt, equal MIMs), so the odd stage gains that much less
* stop line (fast)
XMPAN pa pi vss vss sg13_lv_nmos w=2.5u l=0.13u   ; as the start line, no MIM
XMPAP pa pi vdd vdd sg13_lv_pmos w=5u l=0.13u     ; 2x NMOS width
XMPBN po pa vss vss sg13_lv_nmos w=2.5u l=0.13u   ; as XMPAN
XMPBP po pa vdd vdd sg13_lv_pmos w=5u l=0.13u     ; as XMPAP
* arbiters: even tap rises on an event, odd tap falls
XAE vdd vss sa pa qe leeway_tdc_arbr
XAO vdd vss so po qo leeway_tdc_arbf
* wires: the tap to its arbiter and on to the next stage
Ccw_sa sa vss 2.5f                                ; ~10 um of M2 plus the via stack to the MIM
Ccw_so so vss 2.5f                                ; as Ccw_sa
Ccw_pa pa vss 2f                                  ; ~10 um of M2
Ccw_po po vss 2f                                  ; as Ccw_pa
.ends leeway_tdc_pair

.subckt leeway_tdc vdd vss en start stop rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29
+ q30 q31
* entry latches. Start: s0 = not(en and (start or (t0 and clrn))), t0 the
* start line's tap 0 (sa0): once launched the line holds itself until
* clrn falls. Stop: p0 = not(en and ((start and stop) or (u0 and clrn))),
* u0 the stop line's tap 0 (pa0). Start sits at the top of both stacks:
* a stop that came first launches when start does; a stop after start one
* stack node later, so the launch never comes earlier for a later stop.
XMGS1 s0 start gsa vss sg13_lv_nmos w=3u l=0.13u  ; launch: 3 um in a stack of 2 drives the first 2.5/5 um inverter
XMGS2 gsa vdd gsb vss sg13_lv_nmos w=3u l=0.13u   ; tied on: the same stack of 3 as the stop gate (with 2, start launched 18 ps early and q0, q1 read 1 at any negative lag)
XMGS9 gsb en vss vss sg13_lv_nmos w=3u l=0.13u    ; en in the stack (held idle when low)
XMGS3 s0 sa0 gsh vss sg13_lv_nmos w=1u l=0.13u ; hold: tap 0 keeps s0 low after start falls; 1 um, static
XMGS4 gsh clrn gsb vss sg13_lv_nmos w=1u l=0.13u  ; hold opened by the clear
XMGS5 s0 en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; en low: s0 high, line idle
XMGS6 s0 start gsp vdd sg13_lv_pmos w=2u l=0.13u  ; release: s0 back high once start is low and ...
XMGS7 gsp sa0 vdd vdd sg13_lv_pmos w=2u l=0.13u ; ... tap 0 idle or ...
XMGS8 gsp clrn vdd vdd sg13_lv_pmos w=2u l=0.13u  ; ... clrn low (the clear); 2 um: line returns idle in ~50 ps
XMGP1 p0 start gpa vss sg13_lv_nmos w=3u l=0.13u  ; start at the top: monotonic launch near lag 0
XMGP2 gpa stop gpb vss sg13_lv_nmos w=3u l=0.13u  ; stop below it
XMGP3 gpb en vss vss sg13_lv_nmos w=3u l=0.13u    ; en
XMGP4 p0 pa0 gph vss sg13_lv_nmos w=1u l=0.13u ; hold through the stop line's tap 0, as XMGS3 (equal tap-0 loads on both lines)
XMGP5 gph clrn gpb vss sg13_lv_nmos w=1u l=0.13u  ; as XMGS4
XMGP6 p0 en vdd vdd sg13_lv_pmos w=1u l=0.13u     ; en low: stop line idle
XMGP7 p0 start gpp vdd sg13_lv_pmos w=2u l=0.13u ; release when start is low ...
XMGP8 p0 stop gpp vdd sg13_lv_pmos w=2u l=0.13u   ; ... or stop is low, and ...
XMGP9 gpp pa0 vdd vdd sg13_lv_pmos w=2u l=0.13u ; ... tap 0 idle or ...
XMGP10 gpp clrn vdd vdd sg13_lv_pmos w=2u l=0.13u ; ... clrn low
Ccw_s0 s0 vss 2f                                  ; ~10 um
XCS0 s0 vss cap_cmim w=2.85u l=2.85u               ; 12 fF MIM: delays the start launch ~37 ps (tt, ~3.5 LSB) so q0 flips at a positive lag (~+1 LSB): without it q0 read 1 with stop 20 ps before start (the arbiters favour the slower start edge)
Ccw_p0 p0 vss 2f                                  ; ~10 um
* 32 taps: 16 stage pairs
XP0 vdd vss s0 sa0 s1 p0 pa0 p1 q0 q1 leeway_tdc_pair
XP1 vdd vss s1 sa1 s2 p1 pa1 p2 q2 q3 leeway_tdc_pair
XP2 vdd vss s2 sa2 s3 p2 pa2 p3 q4 q5 leeway_tdc_pair
XP3 vdd vss s3 sa3 s4 p3 pa3 p4 q6 q7 leeway_tdc_pair
XP4 vdd vss s4 sa4 s5 p4 pa4 p5 q8 q9 leeway_tdc_pair
XP5 vdd vss s5 sa5 s6 p5 pa5 p6 q10 q11 leeway_tdc_pair
XP6 vdd vss s6 sa6 s7 p6 pa6 p7 q12 q13 leeway_tdc_pair
XP7 vdd vss s7 sa7 s8 p7 pa7 p8 q14 q15 leeway_tdc_pair
XP8 vdd vss s8 sa8 s9 p8 pa8 p9 q16 q17 leeway_tdc_pair
XP9 vdd vss s9 sa9 s10 p9 pa9 p10 q18 q19 leeway_tdc_pair
XP10 vdd vss s10 sa10 s11 p10 pa10 p11 q20 q21 leeway_tdc_pair
XP11 vdd vss s11 sa11 s12 p11 pa11 p12 q22 q23 leeway_tdc_pair
XP12 vdd vss s12 sa12 s13 p12 pa12 p13 q24 q25 leeway_tdc_pair
XP13 vdd vss s13 sa13 s14 p13 pa13 p14 q26 q27 leeway_tdc_pair
XP14 vdd vss s14 sa14 s15 p14 pa14 p15 q28 q29 leeway_tdc_pair
XP15 vdd vss s15 sa15 s16 p15 pa15 p16 q30 q31 leeway_tdc_pair
* the clear: clrn = rst inverted, falling slowly (weak long-L NMOS) so q holds
* >= 200 ps after rst rises at every corner, rising fast (PMOS) so the holds
* close soon after rst falls
XMC1N clrn rst vss vss sg13_lv_nmos w=0.15u l=0.35u ; slow fall: the hold delay (q0 cleared 586 ps after rst at fast with 0.6 um; >= 200 ps needed)
XMC1P clrn rst vdd vdd sg13_lv_pmos w=3u l=0.13u   ; fast rise: holds ready < 80 ps after rst falls at slow (1 um took > 80 ps)
Ccw_clrn clrn vss 2f                               ; ~10 um between the two entry latches
.ends leeway_tdc
