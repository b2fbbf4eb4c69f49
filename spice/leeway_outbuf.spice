* leeway_outbuf: the forwarded-clock output buffer
.subckt leeway_outbuf vdd vss ip in en ib_buf out

* tail bias, 50 uA mirrored 24x
XMB ib_buf ib_buf vss vss sg13_lv_nmos w=8u l=1u ng=4   ; input diode, wide: Vov small so the tail runs on ~0.15 V; l=1u: little DIBL error between diode and tail Vds
XMT tl ib_buf sw vss sg13_lv_nmos w=8u l=1u ng=4 m=24   ; tail 1.2 mA = 24 units of the diode
XSW sw on vss vss sg13_lv_nmos w=32u l=0.13u ng=16      ; tail switch on 'on' = en OR qd: ~20 mV at 1.2 mA; one device, so en's fall does not step the tail while the clock still runs

* input coupling
* The gates sit at the loads' mid-tap common mode (~0.9 V), not at the tank's
* vdd, so that the tail keeps ~0.15 V and the loads can swing.
XCI1 ip gp cap_cmim w=5u l=5u                           ; ~38 fF, top plate on the tank: ~17 fF a side on the tank with the gate in series; 2/3 of the swing reaches the gate
XCI2 in gn cap_cmim w=5u l=5u                           ; as XCI1
XRB1 gp vcm vss rppd w=0.5u l=38u                       ; ~20 kOhm gate bias: high-pass corner with ~55 fF ~ 0.15 GHz
XRB2 gn vcm vss rppd w=0.5u l=38u                       ; as XRB1
XRM1 tp vcm vss rppd w=0.5u l=38u                       ; ~20 kOhm: vcm = common mode of the two mid-taps (their signals cancel)
XRM2 tn vcm vss rppd w=0.5u l=38u                       ; as XRM1
Ccw_ip ip vss 3f                                        ; wire from the tank, ~20 um
Ccw_in in vss 3f                                        ; wire from the tank, ~20 um
Ccw_vcm vcm vss 1.5f                                    ; wire, ~10 um

* CML stage
XM1 cn gp tl vss sg13_lv_nmos w=8u l=0.13u ng=4         ; steers 1.2 mA with ~0.2 V a side at the gate; ~9 fF of gate behind XCI1
XM2 cp gn tl vss sg13_lv_nmos w=8u l=0.13u ng=4         ; as XM1
XR1A vdc tn vss rppd w=2u l=5u                          ; load, upper half: 2 x ~0.7 kOhm = 1.4 kOhm; RC with ~25 fF ~ 35 ps
XR1B tn cn vss rppd w=2u l=5u                           ; load, lower half (the mid-tap gives the gate bias)
XR2A vdc tp vss rppd w=2u l=5u                          ; as XR1A
XR2B tp cp vss rppd w=2u l=5u                           ; as XR1B
XHL vdc nr vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12     ; load header, on while en OR q: ~20 mV at 1.2 mA
XPV vcm nr vss vss sg13_lv_nmos w=0.3u l=0.13u          ; off: gate bias to vss with the loads' header open; else the running tank lifts the gates to vdd + 2/3 of its swing (1.85 V at fast)
Ccw_cp cp vss 1.5f                                      ; wire, ~10 um
Ccw_vdc vdc vss 2f                                      ; rail, ~15 um
Ccw_cn cn vss 1.5f                                      ; wire, ~10 um

* CML to CMOS
* Both CML outputs are AC-coupled into self-biased inverters (s1, t1) tied by
* a small cross-coupled pair. At slow an inverter gains only ~1 at 4.6 GHz,
* so one side alone (0.6 V pp) did not regenerate; the pair switches on the
* differential crossing and brings both sides near the rails. The section
* runs on vdl, switched off by the header when the block is off.
XCC cp a0 cap_cmim w=8u l=8u                            ; ~96 fF: ~6x the first stage's input, keeps ~90 % of the CML swing
XCD cn b0 cap_cmim w=8u l=8u                            ; as XCC, the other side
XHD vdl nr vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12     ; header, on while en OR q: ~25 mV at the section's ~0.6 mA
XCV vdl vss cap_cmim w=20u l=20u                        ; ~0.6 pF local decoupling: the header's impedance stays out of the clock path
XRF1 a0 s1 vss rppd w=0.5u l=40u                        ; ~21 kOhm: holds s1's inverter at its trip point; with XCC high-pass ~0.1 GHz
XS1P s1 a0 vdl vdd sg13_lv_pmos w=6u l=0.13u ng=3       ; p/n 2:1 ~ trip at mid-rail
XS1N s1 a0 vss vss sg13_lv_nmos w=3u l=0.13u ng=2       ; as XS1P
XRF2 b0 t1 vss rppd w=0.5u l=40u                        ; as XRF1
XT1P t1 b0 vdl vdd sg13_lv_pmos w=6u l=0.13u ng=3       ; as XS1P
XT1N t1 b0 vss vss sg13_lv_nmos w=3u l=0.13u ng=2       ; as XS1P
XLAP t1 s1 vdl vdd sg13_lv_pmos w=2u l=0.13u            ; cross-coupled pair at 1/3 of s1 and t1; at 1/2 it skewed s1 and s3 lost pulses at slow
XLAN t1 s1 vss vss sg13_lv_nmos w=1u l=0.13u            ; as XLAP
XLBP s1 t1 vdl vdd sg13_lv_pmos w=2u l=0.13u            ; as XLAP
XLBN s1 t1 vss vss sg13_lv_nmos w=1u l=0.13u            ; as XLAP
XRF3 s1 s3 vss rppd w=0.5u l=40u                        ; ~21 kOhm: holds s3's inverter at the trip point
XS3P s3 s1 vdl vdd sg13_lv_pmos w=6u l=0.13u ng=3       ; fan-out 1 from s1
XS3N s3 s1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2       ; as XS3P
XPD s3 nr vss vss sg13_lv_nmos w=0.3u l=0.13u           ; parks s3 low when off; minimum: it only holds a dead node
Ccw_a0 a0 vss 0.5f                                      ; wire, ~3 um
Ccw_b0 b0 vss 0.5f                                      ; wire, ~3 um
Ccw_s1 s1 vss 1f                                        ; wire, ~6 um
Ccw_t1 t1 vss 1f                                        ; wire, ~6 um
Ccw_s3 s3 vss 1f                                        ; wire, ~6 um
Ccw_vdl vdl vss 3f                                      ; rail, ~20 um

* on and off
XNP1 nx en vdd vdd sg13_lv_pmos w=1u l=0.13u            ; nr = NOR(en, qd): nothing here is timed, small
XNP2 nr qd nx vdd sg13_lv_pmos w=1u l=0.13u             ; as XNP1
XNN1 nr en vss vss sg13_lv_nmos w=0.5u l=0.13u          ; as XNP1
XNN2 nr qd vss vss sg13_lv_nmos w=0.5u l=0.13u          ; as XNP1
XONP on nr vdd vdd sg13_lv_pmos w=2u l=0.13u            ; on = not nr, drives the tail switch (~35 fF)
XONN on nr vss vss sg13_lv_nmos w=1u l=0.13u            ; as XONP
Ccw_on on vss 2f                                        ; wire to the tail switch, ~15 um

* duty loop
* v2's average, low-passed on f, pulls b0's bias against XRF2. v2 is five
* inversions from b0, so the loop is negative and sets v2's duty near 50 %.
XRS v2 f vss rppd w=0.5u l=76u                          ; ~40 kOhm: with XCF, pole ~8 MHz; loads v2 by < 1 %
XCF f vss cap_cmim w=18u l=18u                          ; ~0.5 pF filter
XRD f b0 vss rppd w=0.5u l=20u                          ; ~11 kOhm: the loop's weight against XRF2 (21 kOhm), 2:1
Ccw_f f vss 1f                                          ; wire, ~6 um

* inverters, gate and driver
* From v1 on the clock is rail to rail on vdd, with fingers of <= 2 um (the
* kit's wide single fingers are slow). The gate is small and a taper follows
* it: a NAND sized to drive the output stage directly lost pulses at slow.
XV1P v1 s3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3       ; fan-out 1.7 into v2, same 2:1 ratio: switches at the self-biased trip point
XV1N v1 s3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2       ; as XV1P
XV2P v2 v1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=5      ; v2 clocks the gate and the enable flop; fan-out ~1.5
XV2N v2 v1 vss vss sg13_lv_nmos w=5u l=0.13u ng=3       ; as XV2P
XGP1 g v2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4        ; g = NAND(v2, q); equal to the stacked NMOS' 4 um equivalent at 2x mobility
XGP2 g q vdd vdd sg13_lv_pmos w=1u l=0.13u              ; q is static while v2 runs; small, so a falling q barely speeds g's last rise
XGN1 g v2 gx vss sg13_lv_nmos w=8u l=0.13u ng=4         ; v2 device next to the output node
XGN2 gx q vss vss sg13_lv_nmos w=8u l=0.13u ng=4        ; series, 2x unit
XHP h g vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6         ; taper x1.5 per stage to the driver
XHN h g vss vss sg13_lv_nmos w=6u l=0.13u ng=3          ; as XHP
XKP k h vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10        ; as XHP
XKN k h vss vss sg13_lv_nmos w=10u l=0.13u ng=5         ; as XHP
XDP out k vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16      ; 20-80 % edges ~32 ps at slow into 100 fF + wire
XDN out k vss vss sg13_lv_nmos w=16u l=0.13u ng=8       ; 2:1 for equal edges
Ccw_v1 v1 vss 1f                                        ; wire, ~6 um
Ccw_v2 v2 vss 1.5f                                      ; wire to the gate and the loop, ~10 um
Ccw_g g vss 1f                                          ; wire, ~6 um
Ccw_h h vss 1f                                          ; wire, ~6 um
Ccw_k k vss 1.5f                                        ; wire, ~10 um
Ccw_out out vss 4.5f                                    ; wire to the block edge, ~30 um (the link's driver is the 100 fF)

* enable flop
* A static master-slave flop samples en on v2 itself and vb = not v2, so q
* changes only just after v2 falls and out stops low with no runt. At slow
* the self-biased nodes (0.6-0.8 V pp at 4.6 GHz) could not drive the flop's
* own clock phases, and v1 lost its swing with the flop's gates on it, so
* the flop takes v2, which has the drive to spare, and one inverter.
XVBP vb v2 vdd vdd sg13_lv_pmos w=2u l=0.13u            ; vb = not v2: the flop's other phase, one gate late
XVBN vb v2 vss vss sg13_lv_nmos w=1u l=0.13u            ; as XVBP

* master, open while v2 is high
XTMN m v2 en vss sg13_lv_nmos w=2u l=0.13u              ; transmission gate, NMOS half on v2; 2 um: m follows en in ~20 ps
XTMP m vb en vdd sg13_lv_pmos w=2u l=0.13u              ; PMOS half on vb
XIMP mb m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        ; storage inverter, drives the slave: ~25 ps
XIMN mb m vss vss sg13_lv_nmos w=2u l=0.13u             ; as XIMP
* A clocked inverter closes the master's loop at full strength, so a master
* that samples en mid-edge regenerates in ~10 ps (a weak keeper takes
* hundreds).
XKMP1 kp mb vdd vdd sg13_lv_pmos w=1u l=0.13u           ; feedback pull-up, data device
XKMP2 m v2 kp vdd sg13_lv_pmos w=1u l=0.13u             ; clock device: on while v2 is low
XKMN2 m vb kn vss sg13_lv_nmos w=0.5u l=0.13u           ; clock device: on while vb is high
XKMN1 kn mb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; feedback pull-down, data device

* slave, open while v2 is low
XTSN s vb mb vss sg13_lv_nmos w=2u l=0.13u              ; transmission gate, NMOS half on vb
XTSP s v2 mb vdd sg13_lv_pmos w=3u l=0.13u ng=2         ; PMOS half on v2, opens first: a stop (s rising) passes at v2's fall
XIQP q s vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3         ; q = not s in one gate: q must settle within v2's low half (109 ps at 4.6 GHz)
XIQN q s vss vss sg13_lv_nmos w=3u l=0.13u ng=2         ; as XIQP
* The slave's loop is a clocked inverter too: s is held hard against the
* master's edges coupling through the shut pass gate.
XKSP1 ksp q vdd vdd sg13_lv_pmos w=1u l=0.13u           ; feedback pull-up, data device
XKSP2 s vb ksp vdd sg13_lv_pmos w=1u l=0.13u            ; clock device: on while vb is low
XKSN2 s v2 ksn vss sg13_lv_nmos w=0.5u l=0.13u          ; clock device: on while v2 is high
XKSN1 ksn q vss vss sg13_lv_nmos w=0.5u l=0.13u         ; feedback pull-down, data device
* qd, q two gates later, turns the block off. The shutdown disturbs v2 two
* gates after it starts, so it must start only once q has closed the gate.
XQBP qdb q vdd vdd sg13_lv_pmos w=1u l=0.13u            ; small: adds ~2 fF to q
XQBN qdb q vss vss sg13_lv_nmos w=0.5u l=0.13u          ; as XQBP
XQDP qd qdb vdd vdd sg13_lv_pmos w=1u l=0.13u           ; qd = q, two gates later
XQDN qd qdb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; as XQDP
Ccw_vb vb vss 0.5f                                      ; wire, ~3 um
Ccw_m m vss 0.5f                                        ; wire, ~3 um
Ccw_s s vss 0.5f                                        ; wire, ~3 um
Ccw_q q vss 1.5f                                        ; wire to the gate, ~10 um
Ccw_qdb qdb vss 0.5f                                    ; wire, ~3 um
Ccw_qd qd vss 0.5f                                      ; wire to the NOR, ~3 um
.ends leeway_outbuf
