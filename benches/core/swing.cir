* leeway_dco_core with its coil: peak differential swing 100 ns after en at the highest-frequency codes
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 1n 0 1.05n {vdd})

* bias: 50 uA into each port, as the bias block sources it
Iib_dco vdd ib_dco 50u
Iib_ai vdd ib_ai 50u

* codes: AIC 3, CAP 0, AIF 7, FINE 255, GCB 0 (the highest frequency)
Vaic0 aic0 0 {vdd}
Vaic1 aic1 0 {vdd}
Vcap0 cap0 0 0
Vcap1 cap1 0 0
Vcap2 cap2 0 0
Vcap3 cap3 0 0
Vcap4 cap4 0 0
Vaif0 aif0 0 {vdd}
Vaif1 aif1 0 {vdd}
Vaif2 aif2 0 {vdd}
Vgcb0 gcb0 0 0
Vgcb1 gcb1 0 0
Vgcb2 gcb2 0 0
Vgcb3 gcb3 0 0
Vfb0 fb0 0 {vdd}
Vfb1 fb1 0 {vdd}
Vfb2 fb2 0 {vdd}
Vfb3 fb3 0 {vdd}
Vfu0 fu0 0 {vdd}
Vfu1 fu1 0 {vdd}
Vfu2 fu2 0 {vdd}
Vfu3 fu3 0 {vdd}
Vfu4 fu4 0 {vdd}
Vfu5 fu5 0 {vdd}
Vfu6 fu6 0 {vdd}
Vfu7 fu7 0 {vdd}
Vfu8 fu8 0 {vdd}
Vfu9 fu9 0 {vdd}
Vfu10 fu10 0 {vdd}
Vfu11 fu11 0 {vdd}
Vfu12 fu12 0 {vdd}
Vfu13 fu13 0 {vdd}
Vfu14 fu14 0 {vdd}

Xcore vdd 0 tp tn en ib_dco ib_ai aic0 aic1 cap0 cap1 cap2 cap3 cap4 aif0 aif1 aif2 fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 gcb0 gcb1 gcb2 gcb3 leeway_dco_core
Xcoil tp tn vdd 0 leeway_coil

* inputs of the CML /2 and the output buffer
Cdiv_p tp 0 20f
Cdiv_n tn 0 20f
Cbuf_p tp 0 20f
Cbuf_n tn 0 20f

.options method=trap
.control
tran 5p 106n 0 5p
let vd = v(tp) - v(tn)
meas tran swing_vpk max vd from=101n to=106n
.endc
.end
