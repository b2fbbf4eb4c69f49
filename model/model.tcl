# model.tcl: the behavioural loop of Leeway-clockgen in ngspice

source [file join [file dirname [info script]] .. benches lib sim.tcl]
source [file join [file dirname [info script]] .. benches lib lock.tcl]
source [file join [file dirname [info script]] .. benches lib logic.tcl]

namespace eval model {
    variable here [file dirname [file normalize [info script]]]
    variable t_ref 8e-9
    variable t_edge0 1.01e-9      ;# REF edge 0 crosses vdd/2: pulse at 1 ns, 20 ps edges
    variable dco_keys {f_fit t_fit g0 ga0 ga1 ga2 ga3 gf0 gf1 gf2 ma0 ma1 ma2 ma3 mf c0 cc0 cc1 cc2 cc3 cc4
        wb0 wb1 wb2 wb3 wu0 wu1 wu2 wu3 wu4 wu5 wu6 wu7 wu8 wu9 wu10 wu11 wu12 wu13 wu14
        k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 q1 q2 q3 d1 d2 s1 s2 a_st tau_st}
}

# Port lists of leeway_logic_cosim (d_cosim): the byte-wide ports in their
# declaration order, each most significant bit first. din and dout bit by bit,
# LSB first, are named here; the lists are cut into bytes and each reversed.
proc model::logic_ports {} {
    set din [list d_ref d_rstn d_stby]
    for {set i 0} {$i < 32} {incr i} { lappend din dq$i }
    for {set i 0} {$i < 8} {incr i} { lappend din d_j$i }
    lappend din d_we
    for {set i 0} {$i < 5} {incr i} { lappend din d_addr$i }
    for {set i 0} {$i < 16} {incr i} { lappend din d_wdata$i }
    set dout [lmap n [model::out_names] {string cat d_ $n}]
    return [list [model::bytes_msb_first $din] [model::bytes_msb_first $dout]]
}

proc model::out_names {} {
    set names [model::code_bits]
    lappend names en_dco en_div div_rst_n
    for {set i 0} {$i < 8} {incr i} { lappend names pre$i }
    lappend names psel en_tdc tdc_rst en_out lock lol search_fail cal_done
    for {set i 0} {$i < 16} {incr i} { lappend names rdata$i }
    lappend names d0 d1 d2
    return $names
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

# A REF edge's time (s).
proc model::edge {k} {
    variable t_ref
    variable t_edge0
    return [expr {$t_edge0 + $k * $t_ref}]
}

# The logic's output delay in d_cosim, s. The decks run with 1 ns, not the
# logic's own estimate (logic::out_delay, 0.49 ns): at 0.49 ns the wake's
# count looks misread the offset in this model at tt and fast, which the
# failure notes leave open.
proc model::out_delay {} {
    return 1e-9
}

# PWL of a level that steps at the given times: pairs {time value}, 20 ps edges.
proc model::pwl {start steps} {
    set s "0 $start"
    set v $start
    foreach {t nv} $steps {
        if {$nv == $v} continue
        append s " [format %.6e $t] $v [format %.6e [expr {$t + 20e-12}]] $nv"
        set v $nv
    }
    return "pwl($s)"
}

# Run the model loop. p: a dict (model::defaults lists every key). Returns
# a dict: x_ps, the DIV_RT lag behind REF (ps) from the REF edge after the
# first release (`first`), and from REF edge 0, one a cycle: xall, fghz,
# the codes (fine aic cap aif gcb d pre psel), rdata and the logic's flags
# (lock lol search_fail cal_done en_dco en_div en_tdc en_out div_rst_n),
# read 4 ns after each edge; releases; points.
proc model::run {dir p} {
    variable dco_keys
    file mkdir $dir
    set vdd [dict get $p vdd]
    set ncyc [dict get $p cycles]
    set osdi [file join $dir leeway_model.osdi]
    set va [file join $dir leeway_model.va]
    set f [open $va w]
    set cells [dict get $p transistors]
    set srcs {leeway_dco.va leeway_div.va}
    if {$cells ne ""} { lappend srcs leeway_edges.va }
    foreach src $srcs {
        set g [open [file join $model::here $src]]
        puts $f [read $g]
        close $g
    }
    close $f
    if {[catch {exec -ignorestderr openvaf $va -o $osdi} err]} {
        sim::fail "openvaf: $err ($dir)"
    }
    set vvp [logic::compile $dir [dict get $p presets]]
    lassign [model::logic_ports] pin pout
    set tstop [model::edge [expr {$ncyc + 0.75}]]

    set d {}
    lappend d "* Leeway-clockgen behavioural loop (model/model.tcl)"
    if {$cells ne ""} {
        lappend d ".include [dict get $cells header]"
        lappend d ".include [dict get $cells netlist]"
        lappend d "vdd vdd 0 $vdd"
    }
    lappend d ".param vdd=$vdd"

    # REF, reset, standby, register port
    if {$cells eq ""} {
        # REF as digital events at its crossings: an analog pulse's corners
        # would cut the time step twice a cycle (about 28 of 34 points)
        model::ref_events [file join $dir ref.txt] $ncyc
        lappend d "aref \[d_ref\] refsrc"
        lappend d ".model refsrc d_source(input_file=\"[file join $dir ref.txt]\")"
    } else {
        # REF from a driver: 50 ps edges through 200 ohm
        lappend d "vref ref_v 0 pulse(0 {vdd} 0.985n 50p 50p 3.95n 8n)"
        lappend d "rref ref_v ref 200"
    }
    lappend d "vrst rstn 0 pwl(0 0 5n 0 5.02n {vdd})"
    set st {}
    foreach {k lvl} [dict get $p standby] { lappend st [expr {[model::edge $k] - 4e-9}] [expr {$lvl ? $vdd : 0}] }
    lappend d "vstby stby 0 [model::pwl 0 $st]"
    set we {}
    set addr [dict create]
    set wdata [dict create]
    set reads [dict get $p read_addr]
    if {[llength $reads] == 1} { set reads [list 0 $reads] }
    set raddr [lindex $reads 1]
    foreach {k a} [lrange $reads 2 end] {
        set t1 [expr {[model::edge $k] - 4e-9}]
        for {set i 0} {$i < 5} {incr i} { dict lappend addr $i $t1 [expr {(($a >> $i) & 1) * $vdd}] }
    }
    foreach {k a v} [dict get $p writes] {
        set t1 [expr {[model::edge $k] - 4e-9}]
        set t2 [expr {[model::edge $k] + 2e-9}]
        set back [model::read_at $reads $k]
        lappend we $t1 $vdd $t2 0
        for {set i 0} {$i < 5} {incr i} {
            dict lappend addr $i $t1 [expr {(($a >> $i) & 1) * $vdd}] $t2 [expr {(($back >> $i) & 1) * $vdd}]
        }
        for {set i 0} {$i < 16} {incr i} {
            dict lappend wdata $i $t1 [expr {(($v >> $i) & 1) * $vdd}] $t2 0
        }
    }
    foreach i [dict keys $addr] { dict set addr $i [model::sorted_steps [dict get $addr $i]] }
    lappend d "vwe we 0 [model::pwl 0 $we]"
    for {set i 0} {$i < 5} {incr i} {
        set steps {}
        if {[dict exists $addr $i]} { set steps [dict get $addr $i] }
        lappend d "vaddr$i addr$i 0 [model::pwl [expr {(($raddr >> $i) & 1) * $vdd}] $steps]"
    }
    for {set i 0} {$i < 16} {incr i} {
        set steps {}
        if {[dict exists $wdata $i]} { set steps [dict get $wdata $i] }
        lappend d "vwdata$i wdata$i 0 [model::pwl 0 $steps]"
    }
    set ain [list rstn stby we]
    set din [list d_rstn d_stby d_we]
    if {$cells ne ""} {
        set ain [linsert $ain 0 ref]
        set din [linsert $din 0 d_ref]
    }
    for {set i 0} {$i < 5} {incr i} { lappend ain addr$i; lappend din d_addr$i }
    for {set i 0} {$i < 16} {incr i} { lappend ain wdata$i; lappend din d_wdata$i }
    for {set i 0} {$i < 8} {incr i} { lappend ain j$i; lappend din d_j$i }
    lappend d "abr_in \[[join $ain]\] \[[join $din]\] abr"
    lappend d ".model abr adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p"

    # logic
    lappend d "alogic \[[join $pin]\] \[[join $pout]\] logic"
    lappend d ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=[dict get $p out_delay]"
    # the release through a short edge (rel_edge, 1 ps): phr's hold lets go
    # over the edge, and a 50 ps edge left the landing a few ps dependent on
    # the time step
    set re [dict get $p rel_edge]
    lappend d "arel \[d_div_rst_n\] \[div_rst_n\] rbr"
    lappend d ".model rbr dac_bridge out_low=0 out_high={vdd} t_rise=$re t_fall=$re"
    set names [concat [model::code_bits] en_dco pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 psel en_tdc d0 d1 d2]
    lappend d "adac \[[join [lmap n $names {string cat d_ $n}]]\] \[[join $names]\] dbr"
    lappend d ".model dbr dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p"

    # die temperature (degC as volts)
    set temp [dict get $p temp]
    if {[llength $temp] == 1} {
        lappend d "vtemp tdie 0 $temp"
    } else {
        set s {}
        foreach {tu c} $temp { lappend s [format %.6e [expr {$tu * 1e-6}]] $c }
        lappend d "vtemp tdie 0 pwl([join $s])"
    }

    # DCO
    lappend d "ndco [join [model::code_bits]] en_dco tdie ph fghz ten dco"
    set fit [dict get $p dco]
    set mp {}
    foreach k $dco_keys {
        if {![dict exists $fit $k]} { sim::fail "model: the DCO fit lacks '$k'" }
        lappend mp "$k=[dict get $fit $k]"
    }
    lappend d ".model dco leeway_dco_va vdd={vdd} [join $mp]"
    lappend d ".ic v(ph)=0 v(phr)=0 v(ten)=0"

    # dividers: each release lands its first counted CK2 edge c cycles late
    set starts [dict get $p starts]
    set cs {}
    foreach {ph2 div2} $starts { lappend cs [expr {$ph2 + $div2}] }
    set rel [model::release_times $p]
    set steps {}
    for {set i 1} {$i < [llength $rel]} {incr i} {
        lappend steps [expr {[lindex $rel $i] - 2e-9}] [lindex $cs [expr {$i % [llength $cs]}]]
    }
    lappend d "vcoff coff 0 [model::pwl [lindex $cs 0] $steps]"
    lappend d "ndiv fghz div_rst_n coff pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 psel en_tdc d0 d1 d2 phr j0 j1 j2 j3 j4 j5 j6 j7 x xs div"
    set dith [dict get $p dither_ps]
    if {[llength $dith] != 8} { sim::fail "model: dither_ps needs 8 delays, has [llength $dith]" }
    set mp [list t_div=[dict get $p div_delay_ps] t_ref0=[model::edge 0]]
    lappend mp {*}[model::tones $p]
    for {set n 0} {$n < 8} {incr n} { lappend mp dd$n=[lindex $dith $n] }
    lappend d ".model div leeway_div_va vdd={vdd} [join $mp]"

    if {$cells eq ""} {
        # TDC: thresholds on the lag at the start, latched at the REF edge
        set thr [dict get $p tdc_thr_ps]
        if {[llength $thr] != 32} { sim::fail "model: tdc_thr_ps needs 32 thresholds, has [llength $thr]" }
        for {set i 0} {$i < 32} {incr i} {
            set t [lindex $thr $i]
            lappend d "acmp$i \[xs\] \[c$i\] cmp$i"
            lappend d ".model cmp$i adc_bridge in_low=$t in_high=$t rise_delay=1p fall_delay=1p"
            lappend d "aff$i c$i d_ref NULL NULL dq$i NULL dff"
        }
        lappend d ".model dff d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p"
    } else {
        # transistor dither, TDC and retiming flop: the behavioural dividers
        # give the flop ck2c and divout through the ÷16's output resistance
        set e [dict get $cells edges]
        lappend d "nedges fghz div_rst_n phr pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 ck2c_v divout_v edges"
        lappend d ".model edges leeway_edges_va vdd={vdd} t_ck=[dict get $e t_ck] t_dq=[dict get $e t_dq] tr=[dict get $e tr]"
        lappend d "rck2c ck2c_v ck2c [dict get $e r_out]"
        lappend d "rdivout divout_v divout [dict get $e r_out]"
        lappend d "xrt vdd 0 ck2c divout psel div_rt leeway_retime"
        lappend d "xdither vdd 0 en_tdc ref d0 d1 d2 tdc_start leeway_dither"
        set q {}
        for {set i 0} {$i < 32} {incr i} { lappend q q$i }
        lappend d "xtdc vdd 0 en_tdc tdc_start div_rt tdc_rst [join $q] leeway_tdc"
        lappend d "aq \[[join $q]\] \[[join [lmap n $q {string cat d $n}]]\] abr"
        lappend d "atdr \[d_tdc_rst\] \[tdc_rst\] dbr"
    }

    # run; x and f on a 4 ns grid from REF edge 0, the logic's outputs as events
    set out [file join $dir samples.txt]
    lappend d ".options method=trap"
    lappend d ".control"
    lappend d "pre_osdi $osdi"
    lappend d "tran 4n $tstop [model::edge 0] [dict get $p dt_ps]p"
    lappend d "rusage all"
    set vcd [file join $dir logic.vcd]
    lappend d "eprvcd [join [lmap n [model::out_names] {string cat d_ $n}]] > $vcd"
    if {$cells ne ""} {
        # from edge 1: the transient's data start at edge 0
        lappend d "let k = 1"
        lappend d "while k < $ncyc"
        lappend d "  let tk = [model::edge 0] + k * 8e-9 - 4e-9"
        lappend d "  meas tran tref when v(ref)=[expr {$vdd / 2}] rise=1 from=\$&tk"
        lappend d "  meas tran tdiv when v(div_rt)=[expr {$vdd / 2}] rise=1 from=\$&tk"
        lappend d "  let k = k + 1"
        lappend d "end"
    }
    lappend d "linearize v(x) v(fghz)"
    lappend d "set wr_singlescale"
    lappend d "set wr_vecnames"
    lappend d "wrdata $out v(x) v(fghz)"
    lappend d ".endc"
    lappend d ".end"
    set log [sim::run $dir model.cir [join $d \n] [dict get $p maxpoints]]
    # d_cosim only warns when it cannot load the logic, and the run goes on
    # with the logic's outputs low. ngspice lower-cases the .vvp's path, so a
    # run folder with a capital letter in its path does this.
    if {[regexp -line {Unable to open input file|mismatched XSPICE/co-simulator} $log line]} {
        sim::fail "model: d_cosim did not load the logic ('$line'); the run folder's path must be lower case ($dir)"
    }
    set r [model::read_samples $out $vcd $ncyc $dir]
    if {$cells ne ""} {
        # x from the transistor DIV_RT's crossings against REF's, edge by edge
        set tr [regexp -all -inline -line {^tref\s*=\s*(\S+)} $log]
        set td [regexp -all -inline -line {^tdiv\s*=\s*(\S+)} $log]
        if {[llength $tr] != 2 * ($ncyc - 1) || [llength $td] != 2 * ($ncyc - 1)} {
            sim::fail "model: [expr {[llength $td] / 2}] DIV_RT crossings for [expr {$ncyc - 1}] REF edges ($dir)"
        }
        set xall {-1e4}
        foreach {- a} $tr {- b} $td {
            if {![string is double -strict $a] || ![string is double -strict $b]} { sim::fail "model: crossing '$a' '$b' is not a time ($dir)" }
            set x [expr {($b - $a) * 1e12}]
            lappend xall [expr {abs($x) < 4000 ? $x : -1e4}]
        }
        dict set r xall $xall
        if {[dict get $r first] >= 0} { dict set r x_ps [lrange $xall [dict get $r first] end] }
    }
    dict set r points [sim::points $log $dir]
    return $r
}

# REF's rising and falling crossings (vdd/2) as a d_source file, each 1 ps
# after the crossing as the adc bridge would give it.
proc model::ref_events {file ncyc} {
    set f [open $file w]
    puts $f "* REF"
    puts $f "0.0 0s"
    for {set k 0} {$k <= $ncyc} {incr k} {
        set t [expr {[model::edge $k] + 1e-12}]
        puts $f [format "%.9e 1s\n%.9e 0s" $t [expr {$t + 4e-9}]]
    }
    close $f
}

# The REF modulation's tones as leeway_div_va parameters: pm_hz a list of
# up to six frequencies, pm_ps one amplitude for all or one each, pm_rad
# their phases at REF edge 0 (zero when not given).
proc model::tones {p} {
    set fs [dict get $p pm_hz]
    set amps [dict get $p pm_ps]
    set phs [dict get $p pm_rad]
    set n [llength $fs]
    if {$n < 1 || $n > 6} { sim::fail "model: pm_hz needs one to six tones, has $n" }
    if {[llength $amps] == 1} { set amps [lrepeat $n $amps] }
    if {[llength $phs] == 0} { set phs [lrepeat $n 0.0] }
    if {[llength $amps] != $n || [llength $phs] != $n} {
        sim::fail "model: [llength $amps] amplitudes and [llength $phs] phases for $n tones"
    }
    set mp {}
    for {set i 0} {$i < $n} {incr i} {
        set f [lindex $fs $i]
        set a [lindex $amps $i]
        set q [lindex $phs $i]
        foreach v [list $f $a $q] {
            if {![string is double -strict $v]} { sim::fail "model: REF modulation '$v' is not a number" }
        }
        lappend mp pm$i=$a fm$i=$f pq$i=$q
    }
    return $mp
}

# The register address read at REF edge k: reads is a flat list {cycle addr ...}.
proc model::read_at {reads k} {
    set a [lindex $reads 1]
    foreach {c v} $reads { if {$c <= $k} { set a $v } }
    return $a
}

# PWL steps {time value ...} in time order.
proc model::sorted_steps {steps} {
    set pairs {}
    foreach {t v} $steps { lappend pairs [list $t $v] }
    return [concat {*}[lsort -real -index 0 $pairs]]
}

# The wake times of the standby schedule (and 0): each DCO start takes the
# next landing offset from `starts` during the standby before it. Releases
# within one DCO run (the cold start's aligned restart) keep the offset.
proc model::release_times {p} {
    set t {0}
    foreach {k lvl} [dict get $p standby] {
        if {!$lvl} { lappend t [model::edge $k] }
    }
    return $t
}

# Levels of every 1-bit signal of an ngspice VCD (eprvcd, ps) at the given
# times (ps, ascending): a dict name -> list of 0/1, the d_ prefix dropped.
# An unknown level (x, z) at a read time fails the run.
proc model::read_vcd {vcd times} {
    set f [open $vcd]
    set text [read $f]
    close $f
    set ids [dict create]
    foreach {- id name} [regexp -all -inline {\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end} $text] {
        dict set ids $id [string range $name 2 end]
    }
    if {[dict size $ids] == 0} { sim::fail "model: no signals in $vcd" }
    set body [string range $text [string first {$enddefinitions} $text] end]
    set level [dict create]
    set out [dict create]
    dict for {id name} $ids { dict set level $id x; dict set out $name {} }
    set i 0
    set n [llength $times]
    foreach tok [lrange [split $body] 1 end] {
        if {$tok eq "" || [string index $tok 0] eq "\$"} continue
        if {[string index $tok 0] eq "#"} {
            set t [string range $tok 1 end]
            if {![string is wide -strict $t]} { sim::fail "model: garbled time '$tok' in $vcd" }
            while {$i < $n && [lindex $times $i] < $t} {
                dict for {id name} $ids {
                    set v [dict get $level $id]
                    if {$v ni {0 1}} { sim::fail "model: $name is '$v' at [lindex $times $i] ps ($vcd)" }
                    dict lappend out $name $v
                }
                incr i
            }
            continue
        }
        set id [string range $tok 1 end]
        if {![dict exists $level $id]} { sim::fail "model: unknown signal '$tok' in $vcd" }
        dict set level $id [string index $tok 0]
    }
    while {$i < $n} {
        dict for {id name} $ids {
            set v [dict get $level $id]
            if {$v ni {0 1}} { sim::fail "model: $name is '$v' at [lindex $times $i] ps ($vcd)" }
            dict lappend out $name $v
        }
        incr i
    }
    return $out
}

proc model::read_samples {file vcd ncyc dir} {
    foreach fl [list $file $vcd] {
        if {![file exists $fl]} { sim::fail "model: $fl was not written ($dir)" }
    }
    set f [open $file]
    set head [gets $f]
    set rows {}
    while {[gets $f line] >= 0} {
        if {[string trim $line] ne ""} { lappend rows $line }
    }
    close $f
    if {[lrange $head 0 2] ne {time v(x) v(fghz)}} { sim::fail "model: unexpected columns '$head' in $file" }

    # x at the REF edges (even rows), f 4 ns after them (odd rows)
    set xall {}
    set fghz {}
    for {set k 0} {$k < $ncyc} {incr k} {
        set e [lindex $rows [expr {2 * $k}]]
        set m [lindex $rows [expr {2 * $k + 1}]]
        if {[llength $e] != 3 || [llength $m] != 3} {
            sim::fail "model: sample row of REF cycle $k is missing or garbled ($file)"
        }
        foreach v [concat $e $m] {
            if {![string is double -strict $v]} { sim::fail "model: '$v' in the samples is not a number ($file)" }
        }
        if {abs([lindex $e 0] - [model::edge $k]) > 1e-12} {
            sim::fail "model: sample $k at [lindex $e 0] s, not at its REF edge ($file)"
        }
        lappend xall [lindex $e 1]
        lappend fghz [lindex $m 2]
    }
    set r [dict create xall $xall fghz $fghz]

    # the logic's outputs, 4 ns after each REF edge
    set times {}
    for {set k 0} {$k < $ncyc} {incr k} { lappend times [expr {int(round(([model::edge $k] + 4e-9) * 1e12))}] }
    set bits [model::read_vcd $vcd $times]
    foreach n [model::out_names] {
        if {![dict exists $bits $n]} { sim::fail "model: the logic's output $n is not in $vcd" }
    }
    # codes from their bits; FINE from the binary and unary cells
    foreach {n w} {aic 2 cap 5 aif 3 gcb 4 rdata 16 d 3 fb 4 pre 8} {
        set vals {}
        for {set k 0} {$k < $ncyc} {incr k} {
            set v 0
            for {set i 0} {$i < $w} {incr i} { incr v [expr {[lindex [dict get $bits $n$i] $k] << $i}] }
            lappend vals $v
        }
        dict set r $n $vals
    }
    set fine {}
    for {set k 0} {$k < $ncyc} {incr k} {
        set v [lindex [dict get $r fb] $k]
        for {set i 0} {$i < 15} {incr i} { incr v [expr {16 * [lindex [dict get $bits fu$i] $k]}] }
        lappend fine $v
    }
    dict set r fine $fine
    foreach n {lock lol search_fail cal_done en_dco en_div en_tdc en_out div_rst_n psel} {
        dict set r $n [dict get $bits $n]
    }

    # releases of the divider, and x from the edge after the first
    set rel {}
    set prev 0
    set k 0
    foreach v [dict get $r div_rst_n] {
        if {$v && !$prev} { lappend rel $k }
        set prev $v
        incr k
    }
    dict set r releases $rel
    if {[llength $rel] == 0} {
        dict set r x_ps {}
        dict set r first -1
    } else {
        set first [expr {[lindex $rel 0] + 1}]
        dict set r first $first
        dict set r x_ps [lrange $xall $first end]
    }
    return $r
}

# The logic's steps in a run up to cycle n, from its outputs, as text: DCO
# on, each release of the divider, each change of AIC, CAP, AIF, GCB, the
# rise of cal_done, lock and search_fail, and cycle `locked` (the lock
# criterion met); times in us from REF edge 0.
proc model::events {r n locked} {
    set ev {}
    foreach {key what} {en_dco "DCO on" div_rst_n "release" cal_done "cal_done" lock "lock flag" search_fail "search_fail"} {
        set prev 0
        set k 0
        foreach v [lrange [dict get $r $key] 0 [expr {$n - 1}]] {
            if {$v && !$prev} { lappend ev [list $k $what] }
            set prev $v
            incr k
        }
    }
    foreach key {aic cap aif gcb} {
        set vals [lrange [dict get $r $key] 0 [expr {$n - 1}]]
        for {set k 1} {$k < [llength $vals]} {incr k} {
            set a [lindex $vals [expr {$k - 1}]]
            set b [lindex $vals $k]
            if {$a != $b && [lindex [dict get $r en_dco] $k]} { lappend ev [list $k "$key $a->$b"] }
        }
    }
    lappend ev [list $locked "locked (criterion)"]
    set out {}
    foreach e [lsort -integer -index 0 $ev] {
        lappend out [format "%.3f %s" [expr {[model::edge [lindex $e 0]] * 1e6}] [lindex $e 1]]
    }
    return [join $out ", "]
}

# The lag (ps) behind the next REF edge of the first DIV_RT edge after a
# release, for the preset's Johnson state index and psel and the first
# counted CK2 edge c DCO cycles after the release: out_delay and half the
# release's edge (rel_edge), then 2 (n_first - 1) + psel + c cycles and the
# dividers' delay.
proc model::landing {p idx psel c f_hz} {
    set nfirst [expr {((7 - $idx) % 16 + 16) % 16 + 2}]
    set t [expr {[dict get $p out_delay] + 0.5 * [dict get $p rel_edge] + (2 * ($nfirst - 1) + $psel + $c) / $f_hz \
        + [dict get $p div_delay_ps] * 1e-12 - 8e-9}]
    return [expr {$t * 1e12}]
}

# The preset (Johnson state index, psel) whose landing window, c from 0 to
# 2 DCO cycles (the DCO's start phase and ÷2 state), is centred nearest
# x_ps. Returns {index psel c}, c the start that lands exactly at x_ps.
proc model::preset {p x_ps f_hz} {
    set best ""
    for {set idx 0} {$idx < 16} {incr idx} {
        foreach psel {0 1} {
            set c [expr {($x_ps - [model::landing $p $idx $psel 0 $f_hz]) * 1e-12 * $f_hz}]
            if {$best eq "" || abs($c - 1) < abs([lindex $best 2] - 1)} { set best [list $idx $psel $c] }
        }
    }
    return $best
}

# The first cycle in from ... to - 1 at which the code `key` changes; "" if none.
proc model::change {r key from to} {
    if {$from eq "" || $from < 1} { return "" }
    set vals [dict get $r $key]
    for {set k $from} {$k < $to && $k < [llength $vals]} {incr k} {
        if {[lindex $vals $k] != [lindex $vals [expr {$k - 1}]]} { return $k }
    }
    return ""
}

# The DCO's frequency (Hz) from a fit, as model/leeway_dco.va computes it.
# codes: dict aic cap aif fine gcb (integers); temp in degC.
proc model::freq {fit codes temp} {
    foreach k {aic cap aif fine gcb} { set $k [dict get $codes $k] }
    set g [dict get $fit g0]
    set g [expr {$g + [dict get $fit ga$aic]}]
    for {set i 0} {$i < 3} {incr i} { set g [expr {$g + (($aif >> $i) & 1) * [dict get $fit gf$i]}] }
    set c [dict get $fit c0]
    for {set i 0} {$i < 5} {incr i} { set c [expr {$c + (($cap >> $i) & 1) * [dict get $fit cc$i]}] }
    set u 0.0
    for {set i 0} {$i < 4} {incr i} { set u [expr {$u + (($fine >> $i) & 1) * [dict get $fit wb$i]}] }
    for {set i 0} {$i < $fine / 16} {incr i} { set u [expr {$u + [dict get $fit wu$i]}] }
    set du [expr {[dict get $fit k$gcb] * $u - 128}]
    set dt [expr {$temp - [dict get $fit t_fit]}]
    set q [expr {[dict get $fit q1] * $du + [dict get $fit q2] * $du**2 + [dict get $fit q3] * $du**3}]
    set m [expr {[dict get $fit ma$aic] * (1 + [dict get $fit mf] * ($aif - 4))}]
    set g [expr {$g + $m * (1 + [dict get $fit s1] * $dt + [dict get $fit s2] * $dt**2) * $q}]
    return [expr {[dict get $fit f_fit] * sqrt(max($g, 1e-3) / $c) * (1 + [dict get $fit d1] * $dt + [dict get $fit d2] * $dt**2)}]
}

# KDCO (Hz/LSB) of a fit at the codes: the mean slope over FINE -span ... +span.
proc model::kdco {fit codes temp {span 1}} {
    set lo [dict replace $codes fine [expr {max([dict get $codes fine] - $span, 0)}]]
    set hi [dict replace $codes fine [expr {min([dict get $codes fine] + $span, 255)}]]
    return [expr {([model::freq $fit $hi $temp] - [model::freq $fit $lo $temp]) / ([dict get $hi fine] - [dict get $lo fine])}]
}

# A fit that gives f_hz and KDCO kdco_hz (Hz/LSB) at the codes, with the
# frequency plan's steps for the other codes: for a run that knows only the DCO near
# its lock (the whole transistor loop's near-lock sweep).
proc model::fit_local {codes f_hz kdco_hz {t_fit 27}} {
    set fit [model::plan_dco]
    dict set fit t_fit $t_fit
    # KDCO scales with q1 and f with f_fit; each moves the other a little
    for {set i 0} {$i < 8} {incr i} {
        set k [model::kdco $fit $codes $t_fit]
        dict set fit q1 [expr {[dict get $fit q1] * $kdco_hz / $k}]
        dict set fit f_fit [expr {[dict get $fit f_fit] * $f_hz / [model::freq $fit $codes $t_fit]}]
    }
    return $fit
}

# A fit for the architecture's typical DCO, for runs of the model
# alone; the benches pass the fit they measured.
proc model::plan_dco {} {
    set f [dict create f_fit 4.0e9 t_fit 27 ga0 -0.192 ga1 -0.096 ga2 0.0 ga3 0.096 \
        gf0 0.00175 gf1 0.0035 gf2 0.007 cc0 0.0075 cc1 0.015 cc2 0.03 cc3 0.06 cc4 0.12 \
        wb0 1 wb1 2 wb2 4 wb3 8 q1 3.65e-5 q2 0 q3 0 d1 0 d2 0 s1 0 s2 0 a_st 0 tau_st 1e-8 \
        ma0 1 ma1 1 ma2 1 ma3 1 mf 0]
    for {set i 0} {$i < 15} {incr i} { dict set f wu$i 16 }
    for {set g 0} {$g < 16} {incr g} { dict set f k$g [expr {1 + 0.075 * $g}] }
    dict set f c0 [expr {1 - 0.12}]
    dict set f g0 [expr {1 - 0.007}]
    return $f
}

proc model::defaults {} {
    set thr {}
    for {set i 0} {$i < 32} {incr i} { lappend thr [expr {($i + 0.5) * 12.0}] }
    set dith {}
    for {set d 0} {$d < 8} {incr d} { lappend dith [expr {$d * 1.5}] }
    return [dict create vdd [sim::vdd] dco [model::plan_dco] tdc_thr_ps $thr dither_ps $dith \
        div_delay_ps 300.0 out_delay [model::out_delay] rel_edge 1e-12 \
        cycles 80 temp 27 pm_ps 0 pm_hz 1e6 pm_rad {} standby {} writes {} read_addr 8 \
        starts {0.9 0} dt_ps 1000 maxpoints 100000 transistors {} \
        presets [dict create P_AIC 2 P_CAP 16 P_AIF 4 P_GCB 0 P_FINE 128 P_S 0 P_PRE [logic::johnson 11] P_PSEL 1 \
                     P_BIAS_LEN 1 P_DCO_LEN 2 P_HOLD 8 P_ACQ 24 P_CTRL 0]]
}

# alone (not sourced by a bench, which may share the file's name)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set p [model::defaults]
    foreach {k v} $argv { dict set p $k $v }
    set dir [sim::rundir model-alone]
    set r [model::run $dir $p]
    set xs [dict get $r x_ps]
    set j [lock::judge $xs 24]
    puts "x_ps = [join [lmap x $xs {format %.1f $x}] { }]"
    puts "fine = [join [lrange [dict get $r fine] [dict get $r first] end] { }]"
    puts "points = [dict get $r points]"
    sim::figure freq_err_ppm [dict get $j freq_err_ppm]
    sim::figure phase_err_ps [dict get $j phase_err_ps]
}
