* leeway_outbuf, steady clock at @FREQ@ Hz, @AMP@ V a side, en high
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
Ven en 0 {vsup}
X1 vdd 0 ip in en ibb out leeway_outbuf
Cl out 0 100f
.ic v(x1.q)={vsup} v(x1.m)={vsup} v(x1.mb)=0 v(x1.s)=0 v(x1.qd)={vsup}
.options method=trap
.control
tran 2p @TSTOP@ 0 2p
rusage all
let vs = @VDD@
* duty and 20-80 % edges are taken from out's waveform in benches/outbuf.tcl
* (every cycle in the window; a clock that stops or skips is reported there)
wrdata @WAVE@ v(out)
* power from vdd (ib_buf's 50 uA is the bias block's)
meas tran idd avg i(vdd) from=@TM1@ to=@TSTOP@
let pmw = -idd*vs*1e3
echo "power_mw = $&pmw"
meas tran ffinal avg v(x1.f) from=@TM1@ to=@TSTOP@
echo "f_final_v = $&ffinal"
@STRESS@
.endc
.end
