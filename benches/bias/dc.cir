* leeway_bias, DC: output currents into diode loads, supply power, and the
* output current with each port held at 0.4 V and at 0.8 V (output resistance).
.include @HEADER@
.include @NETLIST@
.param vsup=@VDD@

* (1) the block into four diode loads: sg13_lv_nmos w=2u l=0.5u, diode-connected,
*     the stand-in for each consumer's input diode (the design notes), via 0 V meters
Vdd vdd 0 {vsup}
Xb vdd 0 pdco pai pdiv pbuf leeway_bias
Vmdco pdco ldco 0
Vmai  pai  lai  0
Vmdiv pdiv ldiv 0
Vmbuf pbuf lbuf 0
XLdco ldco ldco 0 0 sg13_lv_nmos w=2u l=0.5u
XLai  lai  lai  0 0 sg13_lv_nmos w=2u l=0.5u
XLdiv ldiv ldiv 0 0 sg13_lv_nmos w=2u l=0.5u
XLbuf lbuf lbuf 0 0 sg13_lv_nmos w=2u l=0.5u

* (2) a second copy on its own supply, every port held by a voltage source
Vdh vddh 0 {vsup}
Xh vddh 0 hdco hai hdiv hbuf leeway_bias
Vhdco hdco 0 0.4
Vhai  hai  0 0.4
Vhdiv hdiv 0 0.4
Vhbuf hbuf 0 0.4

.control
op
* (1) currents, port voltages and power (the supply also carries the 4 outputs)
let ib_dco_ua = i(vmdco)*1e6
let ib_ai_ua  = i(vmai)*1e6
let ib_div_ua = i(vmdiv)*1e6
let ib_buf_ua = i(vmbuf)*1e6
let vport_dco = v(pdco)
let vport_buf = v(pbuf)
let power_mw = -i(vdd)*v(vdd)*1e3
echo "ib_dco_ua = $&ib_dco_ua"
echo "ib_ai_ua = $&ib_ai_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "vport_dco = $&vport_dco"
echo "vport_buf = $&vport_buf"
echo "power_mw = $&power_mw"
* (2) ports held at 0.4 V
let i04_dco = i(vhdco)*1e6
let i04_ai = i(vhai)*1e6
let i04_div = i(vhdiv)*1e6
let i04_buf = i(vhbuf)*1e6
echo "i04_dco_ua = $&i04_dco"
echo "i04_ai_ua = $&i04_ai"
echo "i04_div_ua = $&i04_div"
echo "i04_buf_ua = $&i04_buf"
* ... and at 0.8 V
alter vhdco dc=0.8
alter vhai dc=0.8
alter vhdiv dc=0.8
alter vhbuf dc=0.8
op
let i08_dco = i(vhdco)*1e6
let i08_ai = i(vhai)*1e6
let i08_div = i(vhdiv)*1e6
let i08_buf = i(vhbuf)*1e6
echo "i08_dco_ua = $&i08_dco"
echo "i08_ai_ua = $&i08_ai"
echo "i08_div_ua = $&i08_div"
echo "i08_buf_ua = $&i08_buf"
.endc
.end
