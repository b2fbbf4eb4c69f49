* leeway_div2_cml, input load of one tank node (small signal, en high)
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vbs vdd_bs 0 {vdd}
Bib vdd_bs ib_div I=50u*tanh(max(v(vdd_bs)-v(ib_div),0)/0.05)
Ven en 0 {vdd}
Vtp tp 0 dc {vdd} ac 1
Vtn tn 0 dc {vdd}
X1 vdd 0 tp tn ck2p ck2n en ib_div leeway_div2_cml
.control
option numdgt=8
ac lin 3 @F1@ @F2@
let cin = real(-imag(i(Vtp))/(2*pi*real(frequency)))
let cin_lo = cin[0]
let cin_mid = cin[1]
let cin_hi = cin[2]
print cin_lo cin_mid cin_hi
.endc
.end
