* leeway_bias, start-up from the held zero-current state at full vdd:
* PMOS gate line at vdd, NMOS diode at 0 V, start-up node high; the start-up
* must bring every output to its final value. Two 1 MOhm leaks (NMOS diode
* gate to vss, vdd to PMOS gate) stand for junction leakage: they make the
* zero-current state stable (without the start-up device the block stays
* there, about 1 nA, checked by hand at tt), so this run proves the start-up.
.include @HEADER@
.include @NETLIST@
.param vsup=@VDD@
Vdd vdd 0 {vsup}
Xb vdd 0 pdco pai pdiv pbuf leeway_bias
Vmdco pdco ldco 0
Vmai  pai  lai  0
Vmdiv pdiv ldiv 0
Vmbuf pbuf lbuf 0
XLdco ldco ldco 0 0 sg13_lv_nmos w=2u l=0.5u
XLai  lai  lai  0 0 sg13_lv_nmos w=2u l=0.5u
XLdiv ldiv ldiv 0 0 sg13_lv_nmos w=2u l=0.5u
XLbuf lbuf lbuf 0 0 sg13_lv_nmos w=2u l=0.5u
.ic v(xb.vpd)={vsup} v(xb.vn)=0 v(xb.su)={vsup} v(xb.vrs)=0 v(pdco)=0 v(pai)=0 v(pdiv)=0 v(pbuf)=0
Rleakn xb.vn 0 1meg
Rleakp vdd xb.vpd 1meg
.options method=trap
.control
tran 2n 2u 0 2n uic
rusage all
foreach p dco ai div buf
  let i = i(vm$p)
  meas tran ifin_$p avg i from=1.9u to=2u
  meas tran i1u_$p find i at=1u
  let e1 = 100*abs(i1u_$p/ifin_$p - 1)
  echo "kick_err1us_pct_$p = $&e1"
  let ifu = ifin_$p*1e6
  echo "kick_ifinal_ua_$p = $&ifu"
end
.endc
.end
