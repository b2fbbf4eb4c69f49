* leeway_outbuf, en falls at @TEN@ s (50 ps edge, asynchronous to the clock):
* out must stop low after whole pulses only. The duty loop's node f starts at
* its settled value (@FIC@ V, from run.cir at this frequency and amplitude);
* the rest settles within ~12 ns (slow). out is written to
* @WAVE@ for the pulse check (benches/outbuf.tcl); the supply current is
* averaged over the last ns.
.include @HEADER@
.include @NETLIST@
.param vsup=@VDD@
Vdd vdd 0 {vsup}
Vib vib 0 {vsup}
Iib vib ibb 50u
Vip ip 0 dc {vsup} sin({vsup} @AMP@ @FREQ@)
Vin in 0 dc {vsup} sin({vsup} -@AMP@ @FREQ@)
Ven en 0 pwl(0 {vsup} @TEN@ {vsup} @TEN2@ 0)
X1 vdd 0 ip in en ibb out leeway_outbuf
Cl out 0 100f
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
.endc
.end
