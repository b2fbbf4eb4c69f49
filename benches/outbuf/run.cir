* leeway_outbuf, steady clock: tank sine at @FREQ@ Hz, @AMP@ V peak a side
* around vdd, en high from the start, 100 fF on out. Runs @TSTOP@ s (the duty
* loop settles in ~20 ns from the operating point) and measures from @TM1@ s:
* supply power, the input pair's largest gate-source, gate-drain and
* gate-bulk voltages, the loop's node f; out goes to @WAVE@.
.include @HEADER@
.include @NETLIST@
.param vsup=@VDD@
Vdd vdd 0 {vsup}
Vib vib 0 {vsup}
Iib vib ibb 50u
Vip ip 0 dc {vsup} sin({vsup} @AMP@ @FREQ@)
Vin in 0 dc {vsup} sin({vsup} -@AMP@ @FREQ@)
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
* oxide stress on the input pair XM1 (gate gp): to source tl, drain cn, bulk vss
let vgs1 = v(x1.gp)-v(x1.tl)
let vgd1 = v(x1.gp)-v(x1.cn)
meas tran vgsmax max vgs1 from=@TM1@ to=@TSTOP@
meas tran vgdmax max vgd1 from=@TM1@ to=@TSTOP@
meas tran vgdmin min vgd1 from=@TM1@ to=@TSTOP@
meas tran vgbmax max v(x1.gp) from=@TM1@ to=@TSTOP@
echo "vgs_max_v = $&vgsmax"
let vgdabs = max(abs(vgdmax), abs(vgdmin))
echo "vgd_max_v = $&vgdabs"
echo "vgb_max_v = $&vgbmax"
meas tran ffinal avg v(x1.f) from=@TM1@ to=@TSTOP@
echo "f_final_v = $&ffinal"
.endc
.end
