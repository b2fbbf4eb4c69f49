* leeway_pll: the whole loop, every block as transistors and the logic in d_cosim
* The bench that includes it defines the d_cosim model leeway_logic_model (the
* compiled logic with its presets, delay = the logic's clock-to-output
* estimate, logic::out_delay) and the parameter vdd.
.subckt leeway_pll vdd vss ref rst_n standby we addr0 addr1 addr2 addr3 addr4 wdata0 wdata1 wdata2 wdata3
+ wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14
+ wdata15 rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10
+ rdata11 rdata12 rdata13 rdata14 rdata15 lock lol search_fail cal_done out

* bias, on in standby (no enable)
xbias vdd vss ib_dco ib_ai ib_div ib_buf leeway_bias

* DCO: core and coil; codes and enable from the logic
xdco vdd vss tp tn en_dco ib_dco ib_ai
+ aic0 aic1 cap0 cap1 cap2 cap3 cap4 aif0 aif1 aif2 fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4
+ fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 gcb0 gcb1 gcb2 gcb3
+ leeway_dco

* CML ÷2 on the tank, then the TSPC ÷16 (it makes ck2c), then the retiming flop
xdiv2 vdd vss tp tn ck2p ck2n en_div ib_div leeway_div2_cml
xdiv16 vdd vss en_div ck2p ck2n div_rst_n pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 ck2c
+ j0 j1 j2 j3 j4 j5 j6 j7 divout leeway_div16_tspc
xrt vdd vss ck2c divout psel div_rt leeway_retime

* dither delay on the TDC's start: REF delayed by T0 + d dt/8
xdither vdd vss en_tdc ref d0 d1 d2 tdc_start leeway_dither

* vernier TDC: start = the dithered REF, stop = DIV_RT
xtdc vdd vss en_tdc tdc_start div_rt tdc_rst
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31
+ leeway_tdc

* output buffer into the link's forwarding driver (100 fF, in the bench)
xbuf vdd vss tp tn en_out ib_buf out leeway_outbuf

* logic: analog to digital at vdd/2 (1 ps), the RTL in d_cosim, digital to
* analog 0 to vdd with 50 ps edges (docs: block interfaces)
aadc [ref rst_n standby q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 j0 j1 j2 j3 j4 j5 j6 j7 we addr0
+ addr1 addr2 addr3 addr4 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8
+ wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15]
+ [d_ref d_rst_n d_standby d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11
+ d_q12 d_q13 d_q14 d_q15 d_q16 d_q17 d_q18 d_q19 d_q20 d_q21 d_q22 d_q23 d_q24 d_q25
+ d_q26 d_q27 d_q28 d_q29 d_q30 d_q31 d_j0 d_j1 d_j2 d_j3 d_j4 d_j5 d_j6 d_j7 d_we d_addr0
+ d_addr1 d_addr2 d_addr3 d_addr4 d_wdata0 d_wdata1 d_wdata2 d_wdata3 d_wdata4 d_wdata5
+ d_wdata6 d_wdata7 d_wdata8 d_wdata9 d_wdata10 d_wdata11 d_wdata12 d_wdata13 d_wdata14
+ d_wdata15] leeway_adc
alogic [d_q4 d_q3 d_q2 d_q1 d_q0 d_standby d_rst_n d_ref d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6
+ d_q5 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23
+ d_q22 d_q21 d_j4 d_j3 d_j2 d_j1 d_j0 d_q31 d_q30 d_q29 d_addr3 d_addr2 d_addr1 d_addr0
+ d_we d_j7 d_j6 d_j5 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0
+ d_addr4 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8 d_wdata7
+ d_wdata15]
+ [d_aif0 d_cap4 d_cap3 d_cap2 d_cap1 d_cap0 d_aic1 d_aic0 d_fu1 d_fu0 d_fb3 d_fb2 d_fb1
+ d_fb0 d_aif2 d_aif1 d_fu9 d_fu8 d_fu7 d_fu6 d_fu5 d_fu4 d_fu3 d_fu2 d_gcb2 d_gcb1 d_gcb0
+ d_fu14 d_fu13 d_fu12 d_fu11 d_fu10 d_pre3 d_pre2 d_pre1 d_pre0 d_div_rst_n d_en_div
+ d_en_dco d_gcb3 d_en_out d_tdc_rst d_en_tdc d_psel d_pre7 d_pre6 d_pre5 d_pre4 d_rdata3
+ d_rdata2 d_rdata1 d_rdata0 d_cal_done d_search_fail d_lol d_lock d_rdata11 d_rdata10
+ d_rdata9 d_rdata8 d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_d2 d_d1 d_d0 d_rdata15 d_rdata14
+ d_rdata13 d_rdata12] leeway_logic_model
adac [d_aic0 d_aic1 d_cap0 d_cap1 d_cap2 d_cap3 d_cap4 d_aif0 d_aif1 d_aif2 d_fb0 d_fb1 d_fb2
+ d_fb3 d_fu0 d_fu1 d_fu2 d_fu3 d_fu4 d_fu5 d_fu6 d_fu7 d_fu8 d_fu9 d_fu10 d_fu11 d_fu12
+ d_fu13 d_fu14 d_gcb0 d_gcb1 d_gcb2 d_gcb3 d_en_dco d_en_div d_div_rst_n d_pre0 d_pre1
+ d_pre2 d_pre3 d_pre4 d_pre5 d_pre6 d_pre7 d_psel d_en_tdc d_tdc_rst d_en_out d_lock
+ d_lol d_search_fail d_cal_done d_rdata0 d_rdata1 d_rdata2 d_rdata3 d_rdata4 d_rdata5
+ d_rdata6 d_rdata7 d_rdata8 d_rdata9 d_rdata10 d_rdata11 d_rdata12 d_rdata13 d_rdata14
+ d_rdata15 d_d0 d_d1 d_d2]
+ [aic0 aic1 cap0 cap1 cap2 cap3 cap4 aif0 aif1 aif2 fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4
+ fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 gcb0 gcb1 gcb2 gcb3 en_dco en_div div_rst_n
+ pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 psel en_tdc tdc_rst en_out lock lol search_fail
+ cal_done rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10
+ rdata11 rdata12 rdata13 rdata14 rdata15 d0 d1 d2] leeway_dac
.model leeway_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model leeway_dac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.ends leeway_pll
