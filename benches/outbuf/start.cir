* leeway_outbuf, en rises at 5 ns from the parked state
.include @HEADER@
.include @NETLIST@
.param vsup=@VDD@
Vdd vdd 0 {vsup}
Vib vib 0 {vsup}
Iib vib ibb 50u
* the tank through its tap wire (~50 um)
Vip ips 0 dc {vsup} sin({vsup} @AMP@ @FREQ@)
Vin ins 0 dc {vsup} sin({vsup} -@AMP@ @FREQ@)
Rip ips ip 10
Rin ins in 10
* en from a small logic driver (~1 kohm)
Ven ens 0 pwl(0 0 5n 0 5.05n {vsup})
Ren ens en 1k
X1 vdd 0 ip in en ibb out leeway_outbuf
Cl out 0 100f
.ic v(x1.f)=0 v(x1.q)=0 v(x1.m)=0 v(x1.mb)={vsup} v(x1.s)={vsup} v(x1.qd)=0
.options method=trap
.control
tran 2p @TSTOP@ 0 2p
rusage all
wrdata @WAVE@ v(out)
@STRESS@
.endc
.end
