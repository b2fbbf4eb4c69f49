* leeway_bias, power-up: vdd ramps 0 -> vdd in 100 ns from t = 0, every node
* starting at 0 V (the zero-current state the start-up must leave). Each output
* into its diode load; settling judged against the final value at 3 us.
.include @HEADER@
.include @NETLIST@
.param vsup=@VDD@
Vdd vdd 0 pwl(0 0 100n {vsup})
Xb vdd 0 pdco pai pdiv pbuf leeway_bias
Vmdco pdco ldco 0
Vmai  pai  lai  0
Vmdiv pdiv ldiv 0
Vmbuf pbuf lbuf 0
XLdco ldco ldco 0 0 sg13_lv_nmos w=2u l=0.5u
XLai  lai  lai  0 0 sg13_lv_nmos w=2u l=0.5u
XLdiv ldiv ldiv 0 0 sg13_lv_nmos w=2u l=0.5u
XLbuf lbuf lbuf 0 0 sg13_lv_nmos w=2u l=0.5u
.options method=trap
.control
* uic: all nodes start at 0 V with vdd; step at most 2 ns
tran 2n 3u 0 2n uic
rusage all
foreach p dco ai div buf
  let i = i(vm$p)
  meas tran ifin_$p avg i from=2.9u to=3u
  meas tran i1u_$p find i at=1u
  let err = abs(i/ifin_$p - 1)
  meas tran tset_$p when err=0.01 fall=last
  let e1 = 100*abs(i1u_$p/ifin_$p - 1)
  echo "err1us_pct_$p = $&e1"
  let ts = tset_$p*1e9
  echo "tsettle_ns_$p = $&ts"
  let ifu = ifin_$p*1e6
  echo "ifinal_ua_$p = $&ifu"
end
.endc
.end
