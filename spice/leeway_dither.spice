* leeway_dither: REF to the TDC's start, delayed by T0 + d * dt/8
.subckt leeway_dither vdd vss en ref d0 d1 d2 start

* gate, n1 = nand(ref, en)
XMNR n1 ref nr vss sg13_lv_nmos w=10u l=0.13u      ; stack of two 10 um: twice the drive of the start line's 2.5 um NMOS, so a unit below is a quarter of its tap MIM
XMNE nr en vss vss sg13_lv_nmos w=10u l=0.13u      ; en at the rail side, static
XMPR n1 ref vdd vdd sg13_lv_pmos w=2u l=0.13u      ; restores n1 on the falling REF edge only, kept small (REF load)
XMPE n1 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; en low: n1 held high, start low

* switched loads, d = 1, 2 and 4 units
* A unit is a PMOS pass device and a MIM. Only the falling n1 edge is delayed,
* and near vdd only a PMOS conducts (an NMOS pass device would join below
* vdd - Vt and make the step depend on the other bits). The keeper ties an
* unused unit's MIM to vdd, so no node floats and no bit keeps its history.
XMS0 n1 dn0 m0 vdd sg13_lv_pmos w=2u l=0.13u       ; RC ~5 ps against n1's ~30 ps fall: the MIM follows n1 down to |Vtp|
XMK0 m0 d0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; keeper, minimum
XC0a m0 vss cap_cmim w=1.14u l=1.14u               ; 2.1 fF unit, the smallest MIM
XMS1 n1 dn1 m1 vdd sg13_lv_pmos w=2u l=0.13u m=2   ; two units
XMK1 m1 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XC1a m1 vss cap_cmim w=1.14u l=1.14u
XC1b m1 vss cap_cmim w=1.14u l=1.14u
XMS2 n1 dn2 m2 vdd sg13_lv_pmos w=2u l=0.13u m=4   ; four units
XMK2 m2 d2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XC2a m2 vss cap_cmim w=1.14u l=1.14u
XC2b m2 vss cap_cmim w=1.14u l=1.14u
XC2c m2 vss cap_cmim w=1.14u l=1.14u
XC2d m2 vss cap_cmim w=1.14u l=1.14u

* bit inverters
XMI0N dn0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI0P dn0 d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMI1N dn1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI1P dn1 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMI2N dn2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI2P dn2 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* output, a start line stage
XMON start n1 vss vss sg13_lv_nmos w=2.5u l=0.13u  ; the line's inverter
XMOP start n1 vdd vdd sg13_lv_pmos w=5u l=0.13u    ; 2x NMOS width, as in the line

Ccw_n1 n1 vss 1f                                   ; ~5 um
Ccw_m0 m0 vss 0.3f                                 ; via stacks to the MIMs
Ccw_m1 m1 vss 0.6f
Ccw_m2 m2 vss 1.2f
Ccw_start start vss 3f                             ; ~20 um to the TDC's entry latches
.ends leeway_dither
