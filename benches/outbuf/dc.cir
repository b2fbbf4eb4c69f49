* leeway_outbuf, input load a side at 4 GHz (C = Im(I) / (w * 0.5 V))
.include @HEADER@
.include @NETLIST@
.param vsup=@VDD@
Vdd vdd 0 {vsup}
* ib_buf: an ideal 50 uA from its own supply (the design notes), kept out of the power
Vib vib 0 {vsup}
Iib vib ibb 50u
Vip ip 0 dc {vsup} ac 0.5
Vin in 0 dc {vsup} ac -0.5
Ven en 0 {vsup}
X1 vdd 0 ip in en ibb out leeway_outbuf
Cl out 0 100f
.control
op
ac lin 1 4g 4g
let cin_p = -imag(i(vip))/(2*pi*4e9*0.5)*1e15
let cin_n = imag(i(vin))/(2*pi*4e9*0.5)*1e15
echo "cin_p_ff = $&cin_p"
echo "cin_n_ff = $&cin_n"
.endc
.end
