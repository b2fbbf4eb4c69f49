* divider chain: leeway_div2_cml, leeway_div16_tspc and leeway_retime on a tank sine
.include @HEADER@
.include @NETLIST@

* one supply a block, so that each block's current is measured apart
Vd2 vdd_d2 0 {vdd}
Vd16 vdd_16 0 {vdd}
Vrt vdd_rt 0 {vdd}
* ib_div: the 50 uA that leeway_bias sources from vdd (its own supply here),
* with the compliance of its PMOS mirror: the current fades as ib_div nears vdd
Vbs vdd_bs 0 {vdd}
Bib vdd_bs ib_div I=50u*tanh(max(v(vdd_bs)-v(ib_div),0)/0.05)

* the tank: DC at vdd, sine of @AMP@ V a side at @FIN@ Hz, differential,
* through the tap's wire (~50 um)
Vtp tps 0 sin({vdd} @AMP@ @FIN@ 0 0 0)
Vtn tns 0 sin({vdd} @AMP@ @FIN@ 0 0 180)
Rtp tps tp 10
Rtn tns tn 10

* controls from the logic: CMOS levels, 50 ps edges (times in the pwl lists),
* each through the ~1 kohm of a small logic driver
Ven en_s 0 pwl(@EN@)
Ren en_s en 1k
Vrst rst_n_s 0 pwl(@RST@)
Rrst_n rst_n_s rst_n 1k
Vpsel psel_s 0 pwl(@PSEL@)
Rpsel psel_s psel 1k
Vpre0 pre0_s 0 pwl(@PRE0@)
Rpre0 pre0_s pre0 1k
Vpre1 pre1_s 0 pwl(@PRE1@)
Rpre1 pre1_s pre1 1k
Vpre2 pre2_s 0 pwl(@PRE2@)
Rpre2 pre2_s pre2 1k
Vpre3 pre3_s 0 pwl(@PRE3@)
Rpre3 pre3_s pre3 1k
Vpre4 pre4_s 0 pwl(@PRE4@)
Rpre4 pre4_s pre4 1k
Vpre5 pre5_s 0 pwl(@PRE5@)
Rpre5 pre5_s pre5 1k
Vpre6 pre6_s 0 pwl(@PRE6@)
Rpre6 pre6_s pre6 1k
Vpre7 pre7_s 0 pwl(@PRE7@)
Rpre7 pre7_s pre7 1k

X1 vdd_d2 0 tp tn ck2p ck2n en ib_div leeway_div2_cml
X2 vdd_16 0 en ck2p ck2n rst_n pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 ck2c j0 j1 j2 j3 j4 j5 j6 j7 divout leeway_div16_tspc
X3 vdd_rt 0 ck2c divout psel q leeway_retime
* the TDC's stop input on DIV_RT (estimate: one arbiter input and its wire)
Cstop q 0 10f

* monitors: clock-switch gate stress in the /2 (gate-source and gate-drain of XM1)
Bvgs vgs 0 V=v(x1.gp)-v(x1.t1)
Bvgd vgd 0 V=v(x1.gp)-v(x1.m1)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran @STEP@ @TSTOP@ 0 @STEP@
rusage all
* block currents, averaged over whole divout periods (window from the driver)
meas tran i_d2 avg i(Vd2) from=@T1@ to=@T2@
meas tran i_16 avg i(Vd16) from=@T1@ to=@T2@
meas tran i_rt avg i(Vrt) from=@T1@ to=@T2@
meas tran vgs_max max v(vgs) from=@T1@ to=@T2@
meas tran vgd_max max v(vgd) from=@T1@ to=@T2@
wrdata @WR@ v(ck2c) v(divout) v(q) v(rst_n) v(psel) v(en) v(j0) v(j1) v(j2) v(j3) v(j4) v(j5) v(j6) v(j7) v(x3.a1) v(x3.ckb)
.endc
.end
