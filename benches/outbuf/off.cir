* leeway_outbuf, parked with en low and the flop holding 0
.include @HEADER@
.include @NETLIST@
.param vsup=@VDD@
Vdd vdd 0 {vsup}
Vib vib 0 {vsup}
Iib vib ibb 50u
Vip ip 0 {vsup}
Vin in 0 {vsup}
Ven en 0 0
X1 vdd 0 ip in en ibb out leeway_outbuf
Cl out 0 100f
.nodeset v(x1.q)=0 v(x1.m)=0 v(x1.mb)={vsup} v(x1.s)={vsup} v(x1.qd)=0
.control
op
let ioff = -i(vdd)*1e6
let vout = v(out)
let vq = v(x1.q)
echo "ioff_ua = $&ioff"
echo "vout_off_v = $&vout"
echo "q_off_v = $&vq"
.endc
.end
