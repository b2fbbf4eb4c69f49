* leeway_outbuf, start: en low for 5 ns (parked, the loop's f drained), then en
* rises (50 ps edge); the tank runs throughout. out is written to @WAVE@:
* first pulse, and when the duty stays within 45-55 % (benches/outbuf.tcl).
.include @HEADER@
.include @NETLIST@
.param vsup=@VDD@
Vdd vdd 0 {vsup}
Vib vib 0 {vsup}
Iib vib ibb 50u
Vip ip 0 dc {vsup} sin({vsup} @AMP@ @FREQ@)
Vin in 0 dc {vsup} sin({vsup} -@AMP@ @FREQ@)
Ven en 0 pwl(0 0 5n 0 5.05n {vsup})
X1 vdd 0 ip in en ibb out leeway_outbuf
Cl out 0 100f
.ic v(x1.f)=0 v(x1.q)=0 v(x1.m)=0 v(x1.mb)={vsup} v(x1.s)={vsup} v(x1.qd)=0
.options method=trap
.control
tran 2p @TSTOP@ 0 2p
rusage all
wrdata @WAVE@ v(out)
.endc
.end
