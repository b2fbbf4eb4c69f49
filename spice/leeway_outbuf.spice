* leeway_outbuf: the forwarded-clock output. A CML stage on the tank nodes
* (isolates the tank), then CML to CMOS: three AC-coupled self-biased
* inverters, two inverters, a gating NAND and a driver into the link's
* forwarding driver, which stands as 100 fF on out. A slow duty loop trims the
* first stage's bias so that v2, the gate's clock, runs at ~50 % duty.
* en is asynchronous: a static flop clocked by the buffer's own clock (v1)
* samples it, so the gate opens and closes only while v2 is low: out stops
* low with no runt pulse. The CML tail and the self-biased section run while
* en OR q is high, so after en falls they keep the clock going until the gate
* has closed; then they stop (leakage only) and out stays low.
* Budget (the architecture, Blocks; the design notes): input tp/tn at vdd DC, 3.5 to
* 4.6 GHz, down to 0.3 V peak a side at slow; input load <= 20 fF a side;
* duty 45..55 %, 20-80 % edges <= 40 ps into 100 fF at every corner;
* <= 4.8 mW at typical and 4 GHz.
* Why this shape: at slow (ss, 125 C, 1.14 V) an inverter of this kit gains
* only ~1 at 4.6 GHz (FO4 ~85 ps) against ~8 at DC. A plain inverter chain
* therefore amplifies its own offsets faster than the clock and walks off its
* trip point; each small-swing stage here has a feedback resistor that holds
* it at its trip point (DC gain ~1, invisible at 4 GHz), and the duty loop
* removes what the partial-swing stages still add (several % of duty per 10 %
* of one device at slow without it). The CML swing is what the chain lives on,
* so its tail gets the headroom.
* Known limit (schematic, benches/outbuf.tcl): at slow the chain no longer
* regenerates above ~4.3 GHz with 0.3 V a side (4.4 GHz needs ~0.4 V, 4.6 GHz
* ~0.5 V); there the duty loop limit-cycles and out is not a usable clock.
* Start: out's first pulse ~10 ns after en rises, duty in 45..55 % after ~16 ns.
* Transistors: 61 (CML 5, self-biased section with header and park 8, NOR and
* 'on' 6, inverters 4, gate and driver 6, flop with its clock phases and q
* drivers 32); also 13 rppd and 6 cap_cmim.
* Ports: vdd vss ip in en ib_buf out
.subckt leeway_outbuf vdd vss ip in en ib_buf out

* bias: the 50 uA from leeway_bias into a diode, mirrored 24x into the tail
XMB ib_buf ib_buf vss vss sg13_lv_nmos w=8u l=1u ng=4   ; input diode, wide: Vov small so the tail runs on ~0.15 V; l=1u: little DIBL error between diode and tail Vds
XMT tl ib_buf sw vss sg13_lv_nmos w=8u l=1u ng=4 m=24   ; tail 1.2 mA = 24 units of the diode
XSW sw on vss vss sg13_lv_nmos w=32u l=0.13u ng=16      ; tail switch on 'on' = en OR qd: ~20 mV at 1.2 mA; one device, so en's fall does not step the tail while the clock still runs

* input: AC-coupled to the common mode of the loads' mid-taps (vdd - I R / 4,
* ~0.9 V), so the tail keeps ~0.15-0.25 V and the loads swing ~0.65 V; at the
* tank's own level (vdd) the tail would sit near vdd - Vgs and cut the swing.
XCI1 ip gp cap_cmim w=5u l=5u                           ; ~38 fF, top plate on the tank: ~17 fF a side on the tank with the gate in series; 2/3 of the swing reaches the gate
XCI2 in gn cap_cmim w=5u l=5u                           ; as XCI1
XRB1 gp vcm vss rppd w=0.5u l=38u                       ; ~20 kOhm gate bias: high-pass corner with ~55 fF ~ 0.15 GHz
XRB2 gn vcm vss rppd w=0.5u l=38u                       ; as XRB1
XRM1 tp vcm vss rppd w=0.5u l=38u                       ; ~20 kOhm: vcm = common mode of the two mid-taps (their signals cancel)
XRM2 tn vcm vss rppd w=0.5u l=38u                       ; as XRM1
Ccw_ip ip vss 3f                                        ; wire from the tank, ~20 um
Ccw_in in vss 3f                                        ; wire from the tank, ~20 um
Ccw_vcm vcm vss 1.5f                                    ; wire, ~10 um

* CML stage, rppd loads
XM1 cn gp tl vss sg13_lv_nmos w=8u l=0.13u ng=4         ; steers 1.2 mA with ~0.2 V a side at the gate; ~9 fF of gate behind XCI1
XM2 cp gn tl vss sg13_lv_nmos w=8u l=0.13u ng=4         ; as XM1
XR1A vdd tn vss rppd w=2u l=5u                          ; load, upper half: 2 x ~0.7 kOhm = 1.4 kOhm; RC with ~25 fF ~ 35 ps
XR1B tn cn vss rppd w=2u l=5u                           ; load, lower half (the mid-tap gives the gate bias)
XR2A vdd tp vss rppd w=2u l=5u                          ; as XR1A
XR2B tp cp vss rppd w=2u l=5u                           ; as XR1B
Ccw_cp cp vss 1.5f                                      ; wire, ~10 um
Ccw_cn cn vss 1.5f                                      ; wire, ~10 um

* CML to CMOS: three self-biased inverters on the switched rail vdl.
* Off (en = q = 0): nr high turns the header off and XPD parks s3 low (then
* v1 high, v2 low, out low); every node of the section drains: nothing flows.
XCC cp a0 cap_cmim w=8u l=8u                            ; ~96 fF: ~6x the first stage's input, keeps ~90 % of the CML swing
XCD cn vss cap_cmim w=3u l=3u                           ; dummy ~14 fF: the pair's other load, as XCC in series with the stage (balance)
XHD vdl nr vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12     ; header, on while en OR q: ~25 mV at the section's ~0.6 mA
XCV vdl vss cap_cmim w=20u l=20u                        ; ~0.6 pF local decoupling: the header's impedance stays out of the clock path
XRF1 a0 s1 vss rppd w=0.5u l=40u                        ; ~21 kOhm: holds stage 1 at its trip point; with XCC high-pass ~0.1 GHz
XS1P s1 a0 vdl vdd sg13_lv_pmos w=4u l=0.13u ng=2       ; p/n 2:1 ~ trip at mid-rail; small: its gate is the CML's load through XCC
XS1N s1 a0 vss vss sg13_lv_nmos w=2u l=0.13u            ; as XS1P
XRF2 s1 s2 vss rppd w=0.5u l=40u                        ; ~21 kOhm: holds stage 2 at the trip point
XS2P s2 s1 vdl vdd sg13_lv_pmos w=4u l=0.13u ng=2       ; fan-out 1: its best gain at 4.6 GHz (~1 at slow, ~2 at typical)
XS2N s2 s1 vss vss sg13_lv_nmos w=2u l=0.13u            ; as XS2P
XRF3 s2 s3 vss rppd w=0.5u l=40u                        ; ~21 kOhm: holds stage 3 at the trip point
XS3P s3 s2 vdl vdd sg13_lv_pmos w=6u l=0.13u ng=3       ; fan-out 1.5
XS3N s3 s2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2       ; as XS3P
XPD s3 nr vss vss sg13_lv_nmos w=0.3u l=0.13u           ; parks s3 low when off; minimum: it only holds a dead node
* nr = NOR(en, qd): low while the block runs; nothing here is timed: small
XNP1 nx en vdd vdd sg13_lv_pmos w=1u l=0.13u            ; NOR, series PMOS
XNP2 nr qd nx vdd sg13_lv_pmos w=1u l=0.13u             ; as XNP1
XNN1 nr en vss vss sg13_lv_nmos w=0.5u l=0.13u          ; NOR, parallel NMOS
XNN2 nr qd vss vss sg13_lv_nmos w=0.5u l=0.13u          ; as XNN1
XONP on nr vdd vdd sg13_lv_pmos w=2u l=0.13u             ; on = not nr, drives the tail switch (~35 fF)
XONN on nr vss vss sg13_lv_nmos w=1u l=0.13u             ; as XONP
* duty loop: v2's average (a rail-to-rail clock: duty x vdd), low-passed on f,
* pulls a0's bias through XRD against XRF1. v2 is five inversions from a0, so
* the loop is negative: it sets v2's duty near trip/vdd (~50 %) and cancels the
* offsets of the partial-swing stages, which at slow move the duty several %
* per 10 % of a device. Loop gain ~2-5 (XRF1/XRD times the chain's DC-to-duty
* gain), dominant pole at f ~8 MHz: duty in spec ~16 ns after en.
XRS v2 f vss rppd w=0.5u l=76u                          ; ~40 kOhm: with XCF, pole ~8 MHz; loads v2 by < 1 %
XCF f vss cap_cmim w=18u l=18u                          ; ~0.5 pF filter
XRD f a0 vss rppd w=0.5u l=20u                          ; ~11 kOhm: the loop's weight against XRF1 (21 kOhm), 2:1
Ccw_a0 a0 vss 0.5f                                      ; wire, ~3 um
Ccw_f f vss 1f                                          ; wire, ~6 um
Ccw_s1 s1 vss 1f                                        ; wire, ~6 um
Ccw_s2 s2 vss 1f                                        ; wire, ~6 um
Ccw_s3 s3 vss 1f                                        ; wire, ~6 um
Ccw_vdl vdl vss 3f                                      ; rail, ~20 um
Ccw_on on vss 2f                                        ; wire to the tail switch, ~15 um

* inverters, gate, driver on vdd: rail to rail from here (fingers of <= 2 um:
* the kit's wide single fingers are slow)
XV1P v1 s3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3       ; fan-out 1.7 into v2, same 2:1 ratio: switches at the self-biased trip point
XV1N v1 s3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2       ; as XV1P
XV2P v2 v1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5      ; fan-out 2.4 into the NAND; v2 is the gate's clock
XV2N v2 v1 vss vss sg13_lv_nmos w=5u l=0.13u ng=3       ; as XV2P
XGP1 g v2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10      ; NAND(v2, q): out = v2 AND q; p 1.25x the stacked n: the NAND and driver add < 1 % of duty
XGP2 g q vdd vdd sg13_lv_pmos w=1u l=0.13u              ; q is static while v2 runs; small, so a falling q barely speeds g's last rise
XGN1 g v2 gx vss sg13_lv_nmos w=16u l=0.13u ng=8        ; v2 device next to the output node
XGN2 gx q vss vss sg13_lv_nmos w=16u l=0.13u ng=8       ; series, 2x unit
XDP out g vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16      ; 20-80 % edges ~34 ps at slow into 100 fF + wire
XDN out g vss vss sg13_lv_nmos w=16u l=0.13u ng=8       ; 2:1 for equal edges
Ccw_v1 v1 vss 1f                                        ; wire, ~6 um
Ccw_v2 v2 vss 1.5f                                      ; wire to the gate and the flop, ~10 um
Ccw_g g vss 1.5f                                        ; wire, ~10 um
Ccw_out out vss 4.5f                                    ; wire to the block edge, ~30 um (the link's driver is the 100 fF)

* enable flop: static, clocked by c1 (a copy of v1 = not v2, one inverter
* ahead of the gate's clock), so q changes one gate earlier than on v2,
* yet its pass gate and the three q inverters (~65 ps, ~100 at slow) put the
* change after v2 has fallen: q changes only while v2 is low, out stops low
* with no runt.
* Phases: c1, f2 = not c1, f3 = not f2, f4 = not f3 (the flop's own
* inverters, so v1 and v2 carry no flop load). The slave opens as c1 rises
* (NMOS half) and shuts as c1 falls / f2 rises. The master runs on the late
* phases f3/f4, so at c1's fall it opens two gates late and its new value
* (pass gate and mb, two gates more) reaches a slave shut two gates before
* (with the master on f2 the race was lost at tt: q fell inside a v2 pulse).
* At c1's rise the master stays open 2-3 gates into the slave's opening: a
* late en just reaches q a little later, still inside v2's low half.
XC1P c1 s3 vdd vdd sg13_lv_pmos w=2u l=0.13u             ; c1 = not s3, the flop's copy of v1: the flop's data-dependent
XC1N c1 s3 vss vss sg13_lv_nmos w=1u l=0.13u             ;  gate load (~8 ps of v2 duty at slow on v1) stays off v1 and v2
XF2P f2 c1 vdd vdd sg13_lv_pmos w=2u l=0.13u             ; f2 = not c1, drives ~8 um of flop gates: ~15 ps
XF2N f2 c1 vss vss sg13_lv_nmos w=1u l=0.13u             ; as XF2P
XF3P f3 f2 vdd vdd sg13_lv_pmos w=1u l=0.13u             ; f3 = not f2
XF3N f3 f2 vss vss sg13_lv_nmos w=0.5u l=0.13u           ; as XF3P
XF4P f4 f3 vdd vdd sg13_lv_pmos w=1u l=0.13u             ; f4 = not f3: the master's late phase
XF4N f4 f3 vss vss sg13_lv_nmos w=0.5u l=0.13u           ; as XF4P
* master, transparent while c1 is low (two to three gates late)
XTMN m f4 en vss sg13_lv_nmos w=2u l=0.13u              ; transmission gate, NMOS half on f4; 2 um: m follows en in ~20 ps
XTMP m f3 en vdd sg13_lv_pmos w=2u l=0.13u              ; PMOS half on f3
XIMP mb m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2         ; storage inverter, drives the slave and s (~17 fF): ~25 ps
XIMN mb m vss vss sg13_lv_nmos w=2u l=0.13u              ; as XIMP
* master feedback: a clocked inverter, on only while the master holds: a
* full-strength loop, so a master that samples en mid-edge regenerates with
* ~10 ps time constants (a weak keeper would take hundreds of ps)
XKMP1 kp mb vdd vdd sg13_lv_pmos w=1u l=0.13u            ; feedback pull-up, data device
XKMP2 m f4 kp vdd sg13_lv_pmos w=1u l=0.13u              ; clock device: on while f4 is low
XKMN2 m f3 kn vss sg13_lv_nmos w=0.5u l=0.13u            ; clock device: on while f3 is high
XKMN1 kn mb vss vss sg13_lv_nmos w=0.5u l=0.13u          ; feedback pull-down, data device
* slave, transparent while c1 is high (the parked state: q = stored master)
XTSN s c1 mb vss sg13_lv_nmos w=3u l=0.13u ng=2          ; transmission gate, NMOS half on c1
XTSP s f2 mb vdd sg13_lv_pmos w=3u l=0.13u ng=2          ; PMOS half on f2
* q = not s through three inverters: a taper into the NAND's ~30 fF, and the
* delay that keeps q's change out of the gate until v2 has fallen and g has
* risen (q from s in one gate arrived early and cut the last pulse by 5 %)
XIAP sa s vdd vdd sg13_lv_pmos w=1u l=0.13u              ; small: s stays light and fast; sa also feeds the slave's hold
XIAN sa s vss vss sg13_lv_nmos w=0.5u l=0.13u            ; as XIAP
XIBP sb sa vdd vdd sg13_lv_pmos w=2u l=0.3u              ; fan-out ~3; l=0.3u: ~20 ps of deliberate delay (q must not beat v2 and the NAND)
XIBN sb sa vss vss sg13_lv_nmos w=1u l=0.3u              ; as XIBP
XIQP q sb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3         ; drives the NAND (~30 fF) in ~35 ps (~50 at slow)
XIQN q sb vss vss sg13_lv_nmos w=3u l=0.13u ng=2         ; as XIQP
* slave feedback: a clocked inverter from sa, on only while the slave holds
* (c1 low): s is held hard against the master's edges coupling through the
* shut pass gate (a weak keeper let them nudge q and shorten pulses)
XKSP1 ksp sa vdd vdd sg13_lv_pmos w=1u l=0.13u           ; feedback pull-up, data device
XKSP2 s c1 ksp vdd sg13_lv_pmos w=1u l=0.13u             ; clock device: on while c1 is low
XKSN2 s f2 ksn vss sg13_lv_nmos w=0.5u l=0.13u           ; clock device: on while f2 is high
XKSN1 ksn sa vss vss sg13_lv_nmos w=0.5u l=0.13u         ; feedback pull-down, data device
* qd = q two gates later, for the NOR (the block's on/off): the shutdown (s3
* parked, tail and header off) disturbs v2 two gates after it starts, so it
* must start only once q has closed the gate (from s in parallel with q, at
* slow it cut the last pulse and left 0.3-0.5 V glitches)
XQBP qdb q vdd vdd sg13_lv_pmos w=1u l=0.13u             ; small: adds ~2 fF to q
XQBN qdb q vss vss sg13_lv_nmos w=0.5u l=0.13u           ; as XQBP
XQDP qd qdb vdd vdd sg13_lv_pmos w=1u l=0.13u            ; qd = q, two gates later
XQDN qd qdb vss vss sg13_lv_nmos w=0.5u l=0.13u          ; as XQDP
Ccw_c1 c1 vss 0.5f                                      ; wire, ~3 um
Ccw_f2 f2 vss 0.5f                                      ; wire, ~3 um
Ccw_f3 f3 vss 0.5f                                      ; wire, ~3 um
Ccw_f4 f4 vss 0.5f                                      ; wire, ~3 um
Ccw_m m vss 0.5f                                        ; wire, ~3 um
Ccw_s s vss 0.5f                                        ; wire, ~3 um
Ccw_sa sa vss 0.5f                                      ; wire, ~3 um
Ccw_sb sb vss 0.5f                                      ; wire, ~3 um
Ccw_q q vss 1.5f                                        ; wire to the gate, ~10 um
Ccw_qdb qdb vss 0.5f                                    ; wire, ~3 um
Ccw_qd qd vss 0.5f                                      ; wire to the NOR, ~3 um
.ends leeway_outbuf
