# model.tcl: the behavioural loop of Leeway-clockgen in ngspice.
#
# The loop, in the architecture's symbols (section Loop):
#   DCO:   f = f(AIC, CAP, AIF) + KDCO k(GCB) (FINE - 128)     model/leeway_dco.va
#          d ph/dt = f (phase in DCO cycles, a node integrated through ddt)
#   ÷32:   the DIV_RT edge k falls where ph = 32 k + ph_d, so its lag behind
#          REF edge k is, to first order in the frequency error,
#          x(t_k) = (32 f_ref (t_k - t_0) + ph_d - ph(t_k)) / f0
#   TDC:   code = number of thresholds thr_i below x(t_k), sampled at REF edge
#          k (32 comparators and flip-flops clocked by REF); thr_i = (i - 15) Δt
#          here, the measured thresholds once the TDC bench feeds the model
#   logic: the RTL itself (rtl/), in d_cosim: e = code - 15.5, sampled on the
#          falling REF edge; I += Ki e, FINE = clamp(I + Kp e) at the next
#          rising edge, with the acquisition schedule.
# The run prints x_k for every REF cycle after the divider starts, and the
# lock criterion of benches/lib/lock.tcl over them.

source [file join [file dirname [info script]] .. benches lib sim.tcl]
source [file join [file dirname [info script]] .. benches lib lock.tcl]
source [file join [file dirname [info script]] .. benches lib logic.tcl]

namespace eval model {}

# Port lists of leeway_logic_cosim (d_cosim): the byte-wide ports in their
# declaration order, each most significant bit first. din and dout bit by bit,
# LSB first, are named here; the lists are cut into bytes and each reversed.
proc model::logic_ports {qname} {
    set din [list d_ref d_rstn d_stby]
    for {set i 0} {$i < 32} {incr i} { lappend din ${qname}$i }
    for {set i 0} {$i < 8} {incr i} { lappend din dlo }          ;# j (not read yet)
    lappend din dlo                                               ;# we
    for {set i 0} {$i < 5} {incr i} { lappend din dlo }          ;# addr
    for {set i 0} {$i < 16} {incr i} { lappend din dlo }         ;# wdata
    set names {}
    foreach {n w} {aic 2 cap 5 aif 3 fb 4 fu 15 gcb 4} {
        for {set i 0} {$i < $w} {incr i} { lappend names $n$i }
    }
    lappend names en_dco en_div div_rst_n
    for {set i 0} {$i < 8} {incr i} { lappend names pre$i }
    lappend names psel en_tdc tdc_rst en_out lock lol search_fail cal_done
    for {set i 0} {$i < 16} {incr i} { lappend names rdata$i }
    lappend names d0 d1 d2
    set dout [lmap n $names {string cat d_ $n}]
    return [list [model::bytes_msb_first $din] [model::bytes_msb_first $dout]]
}

proc model::bytes_msb_first {bits} {
    set out {}
    for {set i 0} {$i < [llength $bits]} {incr i 8} {
        lappend out {*}[lreverse [lrange $bits $i [expr {$i + 7}]]]
    }
    return $out
}

# The code bits that leave the logic as analog levels.
proc model::code_bits {} {
    set b {}
    foreach {n w} {aic 2 cap 5 aif 3 fb 4 fu 15 gcb 4} {
        for {set i 0} {$i < $w} {incr i} { lappend b $n$i }
    }
    return $b
}

# Run the model loop. p: dict of DCO parameters, TDC step, start error, run
# length and presets. Returns the list x_k (ps), k = 0 from the divider start.
proc model::run {dir p} {
    set vdd [dict get $p vdd]
    set osdi [file join $dir leeway_dco.osdi]
    if {[catch {exec -ignorestderr openvaf [sim::path model/leeway_dco.va] -o $osdi} err]} {
        sim::fail "openvaf: $err"
    }
    set vvp [logic::compile $dir [dict get $p presets]]
    lassign [model::logic_ports dq] pin pout

    set t0 1.01e-9            ;# REF edge 0: the pulse starts at 1 ns, 20 ps edges
    set k0 [logic::release_edge [dict get $p presets]]   ;# the REF edge that releases the divider
    set f0 [dict get $p f0]
    set ncyc [dict get $p cycles]
    set tstop [expr {$t0 + ($k0 + $ncyc + 1) * 8e-9}]
    set dt [dict get $p dt_ps]
    set phd [expr {[dict get $p x0_ps] * 1e-12 * $f0}]

    set d {}
    lappend d "* Leeway-clockgen behavioural loop (model/model.tcl)"
    lappend d ".param vdd=$vdd"
    lappend d "* REF 125 MHz and the logic's static inputs"
    lappend d "vref ref 0 pulse(0 {vdd} 1n 20p 20p 3.98n 8n)"
    lappend d "vrst rstn 0 pwl(0 0 5n 0 5.02n {vdd})"
    lappend d "vlo lo 0 0"
    lappend d "vstby stby 0 0"
    lappend d "abr_in \[ref rstn stby lo\] \[d_ref d_rstn d_stby dlo\] abr"
    lappend d ".model abr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p"
    lappend d "* the logic (RTL in d_cosim)"
    lappend d "alogic \[[join $pin]\] \[[join $pout]\] logic"
    lappend d ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]"
    lappend d "* code bits to levels"
    set bits [model::code_bits]
    set dbits {}
    foreach b $bits { lappend dbits d_$b }
    lappend d "adac \[[join $dbits]\] \[[join $bits]\] dbr"
    lappend d ".model dbr dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p"
    lappend d "* DCO: frequency from the codes, phase ph in cycles"
    lappend d "ndco [join $bits] ph fghz dco"
    set mp {}
    foreach k {f_mid df_aic df_cap df_aif kdco dk_gcb} { lappend mp "$k=[dict get $p $k]" }
    lappend d ".model dco leeway_dco_va vdd={vdd} [join $mp]"
    lappend d ".ic v(ph)=[expr {-$f0 * $t0}]"
    lappend d "* lag of the DIV_RT edge behind REF, ps: x = (32 f_ref (t - t0) + ph_d - ph) / f0 - m(t)"
    lappend d "* m(t): a phase modulation of REF (its edges late by m), for the loop's response"
    set pm [dict get $p pm_ps]
    set fm [dict get $p pm_hz]
    lappend d "bx x 0 v = (32*125e6*(time - $t0) + $phd - v(ph)) / $f0 * 1e12 - $pm * sin(2*3.141592653589793*$fm*(time - $t0))"
    lappend d "* TDC: thresholds, sampled at the REF edge"
    set step [dict get $p tdc_step_ps]
    for {set i 0} {$i < 32} {incr i} {
        set thr [expr {($i - 15) * $step}]
        lappend d "acmp$i \[x\] \[c$i\] cmp$i"
        lappend d ".model cmp$i adc_bridge in_low=$thr in_high=$thr rise_delay=1p fall_delay=1p"
        lappend d "aff$i c$i d_ref NULL NULL dq$i NULL dff"
    }
    lappend d ".model dff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p"
    lappend d ".control"
    lappend d "pre_osdi $osdi"
    lappend d "tran 10p $tstop 0 ${dt}p"
    lappend d "rusage all"
    lappend d "let k = 0"
    lappend d "while k < $ncyc"
    lappend d "  let tk = $t0 + ($k0 + k) * 8e-9"
    lappend d "  meas tran xk find v(x) at=\$&tk"
    lappend d "  let k = k + 1"
    lappend d "end"
    lappend d "meas tran fine_end find v(fghz) at=[expr {$tstop - 1e-9}]"
    lappend d ".endc"
    lappend d ".end"
    set out [sim::run $dir model.cir [join $d \n] [dict get $p maxpoints]]
    set xs {}
    foreach line [split $out \n] {
        if {[regexp {^\s*xk\s*=\s*(\S+)} $line -> v]} { lappend xs $v }
    }
    if {[llength $xs] != $ncyc} { sim::fail "model: [llength $xs] samples of x, expected $ncyc ($dir)" }
    return $xs
}

# Defaults: the plan's typical DCO (architecture), until the transistor bench
# of the same corner feeds the model (next issue).
proc model::defaults {} {
    return [dict create vdd [sim::vdd] f0 4.0e9 f_mid 4.0e9 df_aic 188e6 df_cap -15e6 \
        df_aif 3e6 kdco 57e3 dk_gcb 0.075 tdc_step_ps 12.0 x0_ps 100.0 cycles 72 \
        pm_ps 0 pm_hz 1e6 \
        dt_ps 50 maxpoints 100000 \
        presets [dict create P_AIC 2 P_CAP 16 P_AIF 4 P_GCB 0 P_FINE 128 P_S 0 \
                     P_BIAS_LEN 1 P_DCO_LEN 2 P_HOLD 8 P_ACQ 24]]
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    set p [model::defaults]
    foreach {k v} $argv { dict set p $k $v }
    set dir [sim::rundir model]
    set xs [model::run $dir $p]
    set j [lock::judge $xs 24]
    puts "x_ps = [join [lmap x $xs {format %.1f $x}] { }]"
    sim::figure freq_err_ppm [dict get $j freq_err_ppm]
    sim::figure phase_err_ps [dict get $j phase_err_ps]
}
