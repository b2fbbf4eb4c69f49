* leeway_retime, flop A with d @DELTA@ s from the rising ck2c at @TE@ s
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
* ck2c: period @PER@ s, 50 % duty, @TR@ s edges (what leeway_div16_tspc's driver gives)
Vck ck2c 0 pulse(0 {vdd} 0 @TR@ @TR@ @PW@ @PER@)
* d: the old value until te+delta, then the new one, 20 ps edge
Vd d 0 pwl(0 @DOLD@ @TD1@ @DOLD@ @TD2@ @DNEW@)
Vps psel 0 0
X3 vdd 0 ck2c d psel q leeway_retime
Cstop q 0 10f
.control
option numdgt=8
tran 1p @TSTOP@ 0 1p
rusage all
* q's last crossing (the new value arrives at the edge or one period later),
* and q's excursion between the edge and the next one
meas tran tq when v(q)=@HALF@ cross=last
meas tran qmax max v(q) from=@TE@ to=@W2@
meas tran qmin min v(q) from=@TE@ to=@W2@
.endc
.end
