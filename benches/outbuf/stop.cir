* leeway_outbuf, en falls at @TEN@ s, asynchronous to the clock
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
Ven ens 0 pwl(0 {vsup} @TEN@ {vsup} @TEN2@ 0)
Ren ens en 1k
X1 vdd 0 ip in en ibb out leeway_outbuf
Cl out 0 100f
* the duty loop starts settled (f from run.cir at this frequency and amplitude)
.ic v(x1.f)=@FIC@ v(x1.q)={vsup} v(x1.m)={vsup} v(x1.mb)=0 v(x1.s)=0 v(x1.qd)={vsup}
.options method=trap
.control
* the transient runs 0.1 ns past the measured window: at fast, ngspice stopped
* with "timestep too small" on the window's last point (the parked block)
tran 2p @TEND@ 0 2p
rusage all
* supply current over the last ns: the block must have stopped
meas tran idd avg i(vdd) from=@TI1@ to=@TSTOP@
let iend = -idd*1e6
echo "iend_ua = $&iend"
wrdata @WAVE@ v(out)
@STRESS@
.endc
.end
