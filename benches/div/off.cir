* div bench: standby operating point, en low, rst_n low, pre = 10110100
.include @HEADER@
.include @NETLIST@
Vd2 vdd_d2 0 {vdd}
Vd16 vdd_16 0 {vdd}
Vrt vdd_rt 0 {vdd}
Vbs vdd_bs 0 {vdd}
Bib vdd_bs ib_div I=50u*tanh(max(v(vdd_bs)-v(ib_div),0)/0.05)
Vtp tp 0 {vdd}
Vtn tn 0 {vdd}
Ven en 0 0
Vrst rst_n 0 0
Vpsel psel 0 0
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vpre2 pre2 0 {vdd}
Vpre3 pre3 0 0
Vpre4 pre4 0 {vdd}
Vpre5 pre5 0 {vdd}
Vpre6 pre6 0 0
Vpre7 pre7 0 {vdd}
X1 vdd_d2 0 tp tn ck2p ck2n en ib_div leeway_div2_cml
X2 vdd_16 0 en ck2p ck2n rst_n pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 ck2c j0 j1 j2 j3 j4 j5 j6 j7 divout leeway_div16_tspc
X3 vdd_rt 0 ck2c divout psel q leeway_retime
.control
option numdgt=8
op
let off_i_d2 = -i(Vd2)
let off_i_16 = -i(Vd16)
let off_i_rt = -i(Vrt)
let off_i_bs = -i(Vbs)
let off_ck2p = v(ck2p)
let off_ck2n = v(ck2n)
let off_ck2c = v(ck2c)
let off_q = v(q)
let off_divout = v(divout)
print off_i_d2 off_i_16 off_i_rt off_i_bs off_ck2p off_ck2n off_ck2c off_divout off_q
let off_j0 = v(j0)
let off_j1 = v(j1)
let off_j2 = v(j2)
let off_j3 = v(j3)
let off_j4 = v(j4)
let off_j5 = v(j5)
let off_j6 = v(j6)
let off_j7 = v(j7)
print off_j0 off_j1 off_j2 off_j3 off_j4 off_j5 off_j6 off_j7
.endc
.end
