# noise.tcl: device noise and sensitivities of the loop's blocks for the jitter budget

if {[info commands sim::run] eq ""} {
    source [file join [file dirname [info script]] sim.tcl]
}
if {[info commands dco::code_sources] eq ""} {
    source [file join [file dirname [info script]] dco.tcl]
}

namespace eval noise {
    variable kicks 32            ;# charge kicks in the ISF transient
    variable spacing 12          ;# DCO cycles from one kick to the next
    variable charge 1e-15        ;# charge of one kick (C), ~1 % of the tank's
    variable phases 32           ;# bias points over one DCO cycle
    variable step 5e-12          ;# maximum time step of the DCO transients (s)
    variable edge_step 1e-12     ;# maximum time step of the edge transients (s)
    variable hold_l 1e9          ;# holding inductor (H): a short at DC, open from 10 Hz up
    variable flicker_devices 16  ;# devices whose flicker transfer is signed by AC
    variable points 0            ;# time points of this budget's transients
    variable maxpoints 80000     ;# the budget's limit on them: about 9 core-minutes
    variable script [sim::path model/noise_budget.py]
    variable push 0.5e-6         ;# DC current of the pushing runs (A)
    variable pushes 8            ;# devices whose flicker a pushing run calibrates
}

# raw files

# Read an ngspice binary raw file (real, one plot). Returns a dict with names
# (vector names in order) and data (a flat list, one row of values a point).
proc noise::read_raw {path} {
    if {![file exists $path]} { sim::fail "noise: no raw file $path" }
    set f [open $path rb]
    set blob [read $f]
    close $f
    set at [string first "Binary:\n" $blob]
    if {$at < 0} { sim::fail "noise: $path is not a binary raw file" }
    set head [encoding convertfrom ascii [string range $blob 0 [expr {$at - 1}]]]
    if {![regexp {No\. Variables:\s*(\d+)} $head -> nvar] || ![regexp {No\. Points:\s*(\d+)} $head -> npts]} {
        sim::fail "noise: no variable or point count in $path"
    }
    if {![regexp {Flags:\s*real} $head]} { sim::fail "noise: $path is not a real plot" }
    set names {}
    set in 0
    foreach line [split $head \n] {
        if {[string match "Variables:*" $line]} { set in 1; continue }
        if {$in && [regexp {^\s+\d+\s+(\S+)\s+\S+} $line -> name]} {
            set name [string tolower $name]
            regexp {^v\((.*)\)$} $name -> name
            lappend names $name
        }
    }
    if {[llength $names] != $nvar} { sim::fail "noise: $path lists [llength $names] of $nvar variables" }
    set body [string range $blob [expr {$at + 8}] end]
    set n [binary scan $body d[expr {$nvar * $npts}] data]
    if {$n != 1 || [llength $data] != $nvar * $npts} { sim::fail "noise: $path is short ([llength $data] values)" }
    return [dict create names $names data $data nvar $nvar npts $npts]
}

# One vector of a raw dict.
proc noise::vector {raw name} {
    set i [lsearch -exact [dict get $raw names] $name]
    if {$i < 0} { sim::fail "noise: no vector $name in the raw file" }
    set nv [dict get $raw nvar]
    set data [dict get $raw data]
    set out {}
    for {set k $i} {$k < [llength $data]} {incr k $nv} { lappend out [lindex $data $k] }
    return $out
}

# Every vector at time t, linearly interpolated: a dict name -> value.
proc noise::row_at {raw t} {
    set time [noise::vector $raw time]
    set n [llength $time]
    if {$t < [lindex $time 0] || $t > [lindex $time end]} { sim::fail "noise: time $t outside the saved window" }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $time $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $time $lo]
    set t1 [lindex $time $hi]
    set w [expr {$t1 > $t0 ? ($t - $t0) / ($t1 - $t0) : 0.0}]
    set nv [dict get $raw nvar]
    set data [dict get $raw data]
    set row {}
    set k 0
    foreach name [dict get $raw names] {
        set a [lindex $data [expr {$lo * $nv + $k}]]
        set b [lindex $data [expr {$hi * $nv + $k}]]
        dict set row $name [expr {$a + $w * ($b - $a)}]
        incr k
    }
    return $row
}

# Crossings of a waveform through level: list of times (dir rise, fall or both).
proc noise::crossings {time v level dir} {
    set out {}
    set n [llength $time]
    for {set i 1} {$i < $n} {incr i} {
        set a [expr {[lindex $v [expr {$i - 1}]] - $level}]
        set b [expr {[lindex $v $i] - $level}]
        if {($a < 0 && $b >= 0 && $dir ne "fall") || ($a > 0 && $b <= 0 && $dir ne "rise")} {
            set ta [lindex $time [expr {$i - 1}]]
            set tb [lindex $time $i]
            lappend out [expr {$ta + ($tb - $ta) * $a / ($a - $b)}]
        }
    }
    return $out
}

# holding a bias point

# The nodes of a raw file that a noise deck holds at their transient values:
# every node voltage except the ones given (driven or sensed) and the
# devices' own internal nodes (names with '#').
proc noise::held_nodes {raw skip} {
    set out {}
    foreach name [dict get $raw names] {
        if {$name eq "time" || [string first # $name] >= 0} continue
        if {[regexp {^i\(} $name]} continue
        if {$name in $skip} continue
        lappend out $name
    }
    return $out
}

# Deck lines that hold each node through an inductor (a short at DC, open at
# the noise frequencies), so that the operating point is the transient's at
# that instant while every node stays free for the noise.
proc noise::hold_lines {nodes row} {
    variable hold_l
    set lines {}
    set k 0
    foreach n $nodes {
        lappend lines "Lh$k $n hh$k $hold_l"
        lappend lines "Vh$k hh$k 0 dc [format %.9g [dict get $row $n]]"
        incr k
    }
    return $lines
}

# Control lines that move every hold to the bias point of row.
proc noise::alter_lines {nodes row} {
    set lines {}
    set k 0
    foreach n $nodes {
        lappend lines "alter vh$k = [format %.9g [dict get $row $n]]"
        incr k
    }
    return $lines
}

proc noise::count {out where} {
    variable points
    variable maxpoints
    incr points [sim::points $out $where]
    if {$points > $maxpoints} {
        sim::fail "noise: the budget's transients took $points time points, more than $maxpoints ($where)"
    }
}

# The port names of a subcircuit in a netlist file (continuation lines read).
proc noise::ports {netlist subckt} {
    set f [open $netlist]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s+(.*)$" $line -> rest]} {
            return [string tolower [regexp -inline -all {[^\s=]+(?=\s|$)} [regsub -all {\S+=\S+} $rest {}]]]
        }
    }
    sim::fail "noise: no subcircuit $subckt in $netlist"
}

# An instance line, each port connected by name (map: port -> node); a port
# the map does not name fails, so a changed port list never connects blindly.
proc noise::instance {netlist subckt name map} {
    set nodes {}
    foreach p [noise::ports $netlist $subckt] {
        if {![dict exists $map $p]} { sim::fail "noise: $subckt has a port '$p' that the noise deck does not connect" }
        lappend nodes [dict get $map $p]
    }
    return "$name [join $nodes] $subckt"
}

# DCO

# The DCO deck's circuit: the core and coil at the codes, fed by leeway_bias
# (its noise reaches the frequency through ib_ai and ib_dco), with the tank
# loads of the CML /2 and output buffer as benches/lib/dco.tcl puts them.
proc noise::dco_circuit {dir codes} {
    return "* leeway_dco at codes $codes, biased by leeway_bias
.include [sim::header $dir]
.include [noise::dco_netlist $dir]
.include [sim::path spice/leeway_dco.spice]
Vdd vdd 0 \{vdd\}
Ven en 0 \{vdd\}
[noise::instance [noise::dco_netlist $dir] leeway_bias Xbias {vdd vdd vss 0 ib_dco ib_dco ib_ai ib_ai ib_div ib_div ib_buf ib_buf}]
[dco::code_sources $codes]
Xdco $dco::ports leeway_dco
$dco::loads"
}

proc noise::dco_netlist {dir} {
    return [sim::netlist $dir {leeway_dco_core leeway_coil leeway_bias}]
}

# Sources that drive nodes (not held by a noise deck).
proc noise::dco_driven {} {
    set out {vdd en tp tn}
    foreach p $dco::ports { if {$p ni {0 vdd tp tn en ib_dco ib_ai}} { lappend out $p } }
    return $out
}

# One settled stretch of the free-running DCO, every node saved: its period,
# swing and the bias points at noise::phases even steps from a rising
# zero crossing of v(tp) - v(tn).
proc noise::dco_bias {dir codes} {
    variable step
    set settle $dco::settle
    set tstop [expr {$settle + 1.5e-9}]
    set deck "[noise::dco_circuit $dir $codes]
.ic v(tp)=\{vdd+0.05\} v(tn)=\{vdd-0.05\}
.options method=trap
.control
set filetype=binary
tran $step $tstop $settle $step
rusage all
write [file join $dir dco_bias.raw]
.endc
.end
"
    set out [sim::run $dir dco_bias.cir $deck [expr {int(1.25 * $tstop / $step) + 400}]]
    noise::count $out "([file join $dir dco_bias.log])"
    set raw [noise::read_raw [file join $dir dco_bias.raw]]
    set time [noise::vector $raw time]
    set vd [lmap a [noise::vector $raw tp] b [noise::vector $raw tn] {expr {$a - $b}}]
    set rises [noise::crossings $time $vd 0 rise]
    if {[llength $rises] < 4} { sim::fail "noise: the DCO does not oscillate at $codes ([file join $dir dco_bias.log])" }
    set n [expr {[llength $rises] - 1}]
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / $n}]
    set swing 0.0
    foreach v $vd { if {abs($v) > $swing} { set swing [expr {abs($v)}] } }
    set t0 [lindex $rises 0]
    set rows {}
    for {set j 0} {$j < $noise::phases} {incr j} {
        lappend rows [noise::row_at $raw [expr {$t0 + $j * $period / $noise::phases}]]
    }
    return [dict create period $period swing $swing rows $rows raw $raw]
}

# The ISF transient: noise::kicks differential kicks of sign * noise::charge
# (into tp, out of tn), one every noise::spacing cycles, each a little later
# in the cycle. The budget takes half the difference of the runs with sign
# +1 and -1, which cancels the oscillator's own slow drift. Writes the kick
# times and v(tp) - v(tn).
proc noise::dco_isf {dir codes period sign} {
    variable step
    variable kicks
    variable spacing
    variable charge
    set settle $dco::settle
    set width 2e-12
    set peak [expr {$sign * $charge / $width}]
    set pwl {0 0}
    set times {}
    for {set k 0} {$k < $kicks} {incr k} {
        set t [expr {$settle + ($k + 1) * $spacing * $period + ($k + 0.5) * $period / $kicks}]
        lappend times $t
        lappend pwl [format %.6e [expr {$t - $width}]] 0 [format %.6e $t] [format %.6e $peak] [format %.6e [expr {$t + $width}]] 0
    }
    set tstop [expr {$settle + ($kicks + 1) * $spacing * $period}]
    set f [open [file join $dir dco_kicks.txt] w]
    puts $f "# kick times (s), charge $charge C each, into tp and out of tn"
    foreach t $times { puts $f [format %.9e $t] }
    close $f
    set deck "[noise::dco_circuit $dir $codes]
* kicks: a triangle of $charge C each
Ikick tn tp pwl($pwl)
.ic v(tp)=\{vdd+0.05\} v(tn)=\{vdd-0.05\}
.options method=trap
.save v(tp) v(tn)
.control
tran $step $tstop 0 $step
rusage all
let vd = v(tp) - v(tn)
wrdata [file join $dir dco_isf_$sign.txt] vd
.endc
.end
"
    set out [sim::run $dir dco_isf_$sign.cir $deck [expr {int(1.25 * $tstop / $step) + 4 * $kicks + 400}]]
    noise::count $out "([file join $dir dco_isf_$sign.log])"
    if {![file exists [file join $dir dco_isf_$sign.txt]]} { sim::fail "noise: no ISF waveform in $dir" }
    return [list [file join $dir dco_kicks.txt] [file join $dir dco_isf_$sign.txt]]
}

# The MOS devices of the core and the bias block, each a list of {key
# vector drain source}: key names it in the budget's files, vector is its
# noise in ngspice's .noise, drain and source are top-level node names.
proc noise::dco_devices {dir} {
    set f [open [noise::dco_netlist $dir]]
    set text [read $f]
    close $f
    set devices {}
    foreach {subckt instance ports top} [list \
            leeway_dco_core xdco.xcore [lreplace $dco::ports 1 1 vss] $dco::ports \
            leeway_bias xbias {vdd vss ib_dco ib_ai ib_div ib_buf} {vdd 0 ib_dco ib_ai ib_div ib_buf}] {
        set in 0
        set found 0
        foreach line [split $text \n] {
            if {[regexp -nocase "^\\.subckt\\s+$subckt\\s" $line]} { set in 1; continue }
            if {$in && [regexp -nocase {^\.ends} $line]} break
            if {!$in || ![regexp -nocase {^(x\S+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(sg13_lv_[np]mos)\M} $line -> name d s type]} continue
            set name [string tolower $name]
            set type [string tolower $type]
            set nodes {}
            foreach n [list [string tolower $d] [string tolower $s]] {
                set i [lsearch -exact $ports $n]
                lappend nodes [expr {$i >= 0 ? [lindex $top $i] : "$instance.$n"}]
            }
            set key [expr {$instance eq "xbias" ? "xbias.$name" : $name}].[string range $type end-3 end]
            lappend devices [list $key "onoise_n.$instance.$name.n$type" {*}$nodes]
            incr found
        }
        if {$found == 0} { sim::fail "noise: no MOS devices of $subckt in [noise::dco_netlist $dir]" }
    }
    return $devices
}

# The noise of the held DCO at every bias point: the differential Norton
# current of the tank, i_d = (i_tp - i_tn)/2 with tp and tn held, at f0
# (white part) and from 10 kHz to 1 GHz with every device's own
# contribution (flicker). One file a bias point and analysis.
proc noise::dco_noise {dir codes bias f0} {
    set rows [dict get $bias rows]
    set nodes [noise::held_nodes [dict get $bias raw] [noise::dco_driven]]
    set devices [noise::dco_devices $dir]
    set vectors {onoise_spectrum}
    foreach d $devices { lappend vectors [lindex $d 1] }
    set r0 [lindex $rows 0]
    set d {}
    lappend d [noise::dco_circuit $dir $codes]
    lappend d "* tank held at the bias point; i_d sensed"
    lappend d "Vhp tp 0 dc [dict get $r0 tp] ac 1"
    lappend d "Vhn tn 0 dc [dict get $r0 tn]"
    lappend d "Hp hp 0 Vhp 1"
    lappend d "Hn hn 0 Vhn 1"
    lappend d "Bd hd 0 v=(v(hp)-v(hn))/2"
    lappend d "* every other node held through an inductor"
    lappend d {*}[noise::hold_lines $nodes $r0]
    lappend d ".control"
    lappend d "* the first analysis of a session ignores earlier alters: one op first"
    lappend d "op"
    set f1 [format %.6g $f0]
    set f2 [format %.6g [expr {$f0 * 1.001}]]
    set k 0
    foreach row $rows {
        lappend d "alter vhp = [format %.9g [dict get $row tp]]"
        lappend d "alter vhn = [format %.9g [dict get $row tn]]"
        lappend d {*}[noise::alter_lines $nodes $row]
        lappend d "noise v(hd) vhp lin 2 $f1 $f2"
        lappend d "setplot previous"
        lappend d "wrdata [file join $dir dco_white_$k.txt] onoise_spectrum"
        lappend d "destroy all"
        lappend d "noise v(hd) vhp dec 4 1e4 1e9 1"
        lappend d "setplot previous"
        lappend d "wrdata [file join $dir dco_low_$k.txt] [join $vectors]"
        lappend d "destroy all"
        incr k
    }
    lappend d ".endc"
    lappend d ".end"
    set out [sim::run $dir dco_noise.cir [join $d \n]]
    set f [open [file join $dir dco_devices.txt] w]
    puts $f "# columns of dco_low_*.txt after frequency: total, then these devices"
    foreach dv $devices { puts $f [lindex $dv 0] }
    close $f
    return $devices
}

# The devices with the most flicker in i_d near 1 MHz (the worst bias
# point of each), at most noise::flicker_devices of them.
proc noise::dco_flicker_top {dir devices} {
    variable phases
    variable flicker_devices
    set worst [dict create]
    for {set k 0} {$k < $phases} {incr k} {
        set f [open [file join $dir dco_low_$k.txt]]
        set lines [split [string trim [read $f]] \n]
        close $f
        set at 0
        foreach line $lines {
            if {[lindex $line 0] > 1.01e6} break
            incr at
        }
        set lo [regexp -inline -all {\S+} [lindex $lines [expr {max($at - 1, 0)}]]]
        set hi [regexp -inline -all {\S+} [lindex $lines end]]
        if {[llength $lo] != 2 * ([llength $devices] + 1)} { sim::fail "noise: [file join $dir dco_low_$k.txt] has [llength $lo] columns" }
        set j 0
        foreach dv $devices {
            set a [lindex $lo [expr {2 * $j + 3}]]
            set b [lindex $hi [expr {2 * $j + 3}]]
            set x [expr {$a * $a - $b * $b}]
            set name [lindex $dv 0]
            if {![dict exists $worst $name] || [dict get $worst $name] < $x} { dict set worst $name $x }
            incr j
        }
    }
    set order [lsort -real -decreasing -stride 2 -index 1 $worst]
    set top {}
    foreach {name x} $order {
        if {[llength $top] >= $flicker_devices} break
        lappend top $name
    }
    return $top
}

# The signed transfer of each top device's channel current to i_d at
# 100 kHz, at every bias point (flicker adds coherently over the cycle, so
# its sign matters), and at 10 Hz to compare with a pushing run.
# Written to dco_transfer.txt and dco_transfer_dc.txt: phase index, device,
# value.
proc noise::dco_signs {dir codes bias devices top} {
    set rows [dict get $bias rows]
    set nodes [noise::held_nodes [dict get $bias raw] [noise::dco_driven]]
    set r0 [lindex $rows 0]
    set d {}
    lappend d [noise::dco_circuit $dir $codes]
    lappend d "Vhp tp 0 dc [dict get $r0 tp]"
    lappend d "Vhn tn 0 dc [dict get $r0 tn]"
    lappend d "Hp hp 0 Vhp 1"
    lappend d "Hn hn 0 Vhn 1"
    lappend d "Bd hd 0 v=(v(hp)-v(hn))/2"
    lappend d {*}[noise::hold_lines $nodes $r0]
    lappend d "* a unit AC current across each device, drain to source"
    set j 0
    foreach name $top {
        set dv [lsearch -inline -index 0 $devices $name]
        lappend d "Iac$j [lindex $dv 2] [lindex $dv 3] dc 0 ac 0"
        incr j
    }
    lappend d ".control"
    lappend d "op"
    set k 0
    foreach row $rows {
        lappend d "alter vhp = [format %.9g [dict get $row tp]]"
        lappend d "alter vhn = [format %.9g [dict get $row tn]]"
        lappend d {*}[noise::alter_lines $nodes $row]
        for {set j 0} {$j < [llength $top]} {incr j} {
            lappend d "alter @iac$j\[acmag\] = 1"
            lappend d "ac lin 1 1e5 1e5"
            lappend d "let tr = real(v(hd))"
            lappend d "echo transfer $k [lindex $top $j] \$&tr"
            lappend d "destroy all"
            # near DC as well, against the pushing runs (a filter may sit between)
            lappend d "ac lin 1 10 10"
            lappend d "let tr = real(v(hd))"
            lappend d "echo transfer_dc $k [lindex $top $j] \$&tr"
            lappend d "destroy all"
            lappend d "alter @iac$j\[acmag\] = 0"
        }
        incr k
    }
    lappend d ".endc"
    lappend d ".end"
    set out [sim::run $dir dco_signs.cir [join $d \n]]
    set f [open [file join $dir dco_transfer.txt] w]
    puts $f "# bias point, device, real part of i_d per unit current across the device at 100 kHz"
    set g [open [file join $dir dco_transfer_dc.txt] w]
    puts $g "# bias point, device, real part of i_d per unit current across the device at 10 Hz"
    set n 0
    set m 0
    foreach line [split $out \n] {
        if {[regexp {^(transfer|transfer_dc)\s+(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> kind k name v]} {
            if {![string is double -strict $v]} { sim::fail "noise: $kind '$v' is not a number (dco_signs.log)" }
            if {$kind eq "transfer"} { puts $f "$k $name $v"; incr n } else { puts $g "$k $name $v"; incr m }
        }
    }
    close $f
    close $g
    set want [expr {[llength $rows] * [llength $top]}]
    if {$n != $want || $m != $want} {
        sim::fail "noise: $n and $m of $want transfers (100 kHz, 10 Hz) in [file join $dir dco_signs.log]"
    }
    return [file join $dir dco_transfer.txt]
}

# switching edges

# The swing of a node (or of the difference of a pair "p,n") over the saved
# window: {time values mid half}.
proc noise::trace {raw node} {
    set time [noise::vector $raw time]
    if {[string first , $node] >= 0} {
        lassign [split $node ,] p n
        set v [lmap a [noise::vector $raw $p] b [noise::vector $raw $n] {expr {$a - $b}}]
    } else {
        set v [noise::vector $raw $node]
    }
    set lo [tcl::mathfunc::min {*}$v]
    set hi [tcl::mathfunc::max {*}$v]
    return [list $time $v [expr {($lo + $hi) / 2}] [expr {($hi - $lo) / 2}]]
}

# Times of one chain's edges, from its last node back to its first: the last
# node's first (or last) crossing in the window, then each earlier node's
# last crossing before the one after it. Returns a list of {node time window}
# where window is the time from 10 % of the swing to the crossing.
proc noise::chain_edges {raw nodes dir pick} {
    set out {}
    set later {}
    foreach node [lreverse $nodes] {
        lassign [noise::trace $raw $node] time v mid half
        if {$half < 0.05} { sim::fail "noise: node $node does not switch in the window (swing [format %.3g [expr {2 * $half}]] V)" }
        if {$later eq ""} {
            set cr [noise::crossings $time $v $mid $dir]
            if {[llength $cr] == 0} { sim::fail "noise: no $dir edge of $node in the window" }
            set tc [expr {$pick eq "first" ? [lindex $cr 0] : [lindex $cr end]}]
        } else {
            set tc ""
            foreach t [noise::crossings $time $v $mid both] { if {$t < $later} { set tc $t } }
            if {$tc eq ""} { sim::fail "noise: $node has no edge before its successor's at $later s" }
        }
        # back from the crossing to 10 % of the swing
        set i [expr {[llength $time] - 1}]
        while {$i > 0 && [lindex $time $i] > $tc} { incr i -1 }
        set t10 ""
        for {set j $i} {$j >= 0} {incr j -1} {
            if {abs([lindex $v $j] - $mid) >= 0.8 * $half} { set t10 [lindex $time $j]; break }
        }
        if {$t10 eq ""} { sim::fail "noise: the edge of $node at $tc s starts before the window" }
        lappend out [list $node $tc [expr {$tc - $t10}]]
        set later $tc
    }
    return [lreverse $out]
}

# Noise of switching edges. circuit: a deck's circuit lines; driven: nodes
# that ideal sources drive; chains: a list of {group nodes dir pick}, each
# node a name or a pair "p,n". One transient (every node saved from tsave),
# then, at each edge's crossing, the circuit held at that instant with every
# chain node held by a sensed source: its DC current is the edge's charging
# current, and its noise is the stage's own (the chain nodes before it are
# held, so their noise is counted at their own edges). Returns edge lines
# for the budget: group node window current file.
proc noise::edges {dir tag circuit tstop tsave driven chains} {
    variable edge_step
    set raw_path [file join $dir $tag.raw]
    set deck "$circuit
.options method=trap
.control
set filetype=binary
tran $edge_step $tstop $tsave $edge_step
rusage all
write $raw_path
.endc
.end
"
    set out [sim::run $dir $tag.cir $deck [expr {int(1.25 * $tstop / $edge_step) + 400}]]
    noise::count $out "([file join $dir $tag.log])"
    set raw [noise::read_raw $raw_path]

    set edges {}
    set sensed {}
    foreach chain $chains {
        lassign $chain group nodes direction pick
        foreach e [noise::chain_edges $raw $nodes $direction $pick] {
            lappend edges [list $group {*}$e]
        }
        foreach node $nodes { lappend sensed {*}[split $node ,] }
    }
    set held [noise::held_nodes $raw [concat $driven $sensed]]

    set r0 [noise::row_at $raw [lindex $edges 0 2]]
    set d [list $circuit "* chain nodes held by sensed sources, every other node through an inductor"]
    set k 0
    foreach node $sensed {
        lappend d "Vs$k $node 0 dc [format %.9g [dict get $r0 $node]][expr {$k == 0 ? { ac 1} : {}}]"
        lappend d "Hs$k hs$k 0 Vs$k 1"
        incr k
    }
    set outputs {}
    set m 0
    foreach edge $edges {
        set node [lindex $edge 1]
        if {[dict exists $outputs $node]} continue
        if {[string first , $node] >= 0} {
            lassign [split $node ,] p n
            lappend d "Bo$m ho$m 0 v=(v(hs[lsearch -exact $sensed $p])-v(hs[lsearch -exact $sensed $n]))/2"
        } else {
            lappend d "Bo$m ho$m 0 v=v(hs[lsearch -exact $sensed $node])"
        }
        dict set outputs $node $m
        incr m
    }
    lappend d {*}[noise::hold_lines $held $r0]
    lappend d ".control" "op"
    set e 0
    foreach edge $edges {
        lassign $edge group node tc window
        set row [noise::row_at $raw $tc]
        set k 0
        foreach n $sensed {
            lappend d "alter vs$k = [format %.9g [dict get $row $n]]"
            incr k
        }
        lappend d {*}[noise::alter_lines $held $row]
        set m [dict get $outputs $node]
        lappend d "op"
        lappend d "let charging = v(ho$m)"
        lappend d "echo current $e \$&charging"
        lappend d "destroy all"
        lappend d "noise v(ho$m) vs0 dec 4 1e4 1e9"
        lappend d "setplot previous"
        lappend d "wrdata [file join $dir ${tag}_$e.txt] onoise_spectrum"
        lappend d "destroy all"
        incr e
    }
    lappend d ".endc" ".end"
    set out [sim::run $dir ${tag}_noise.cir [join $d \n]]
    set currents {}
    foreach line [split $out \n] {
        if {[regexp {^current\s+(\d+)\s+(\S+)\s*$} $line -> e v]} {
            if {![string is double -strict $v]} { sim::fail "noise: current '$v' of edge $e is not a number (${tag}_noise.log)" }
            dict set currents $e $v
        }
    }
    set lines {}
    set e 0
    foreach edge $edges {
        lassign $edge group node tc window
        if {![dict exists $currents $e]} { sim::fail "noise: no current for edge $e ($node) in [file join $dir ${tag}_noise.log]" }
        set file [file join $dir ${tag}_$e.txt]
        if {![file exists $file]} { sim::fail "noise: no noise of edge $e ($node) in $dir" }
        lappend lines [list $group $node [format %.6g $window] [dict get $currents $e] $file]
        incr e
    }
    return $lines
}

# The divider path to DIV_RT (CML /2, the /16's CML-to-CMOS, the retiming
# flop with psel low) and the output buffer, both on a tank of the DCO's
# swing at f0. Bias ports fed as the block benches feed them (50 uA each).
proc noise::divider_outbuf {dir f0 swing} {
    variable edge_step
    set vdd [sim::vdd]
    set cells {leeway_div2_cml leeway_div16_tspc leeway_retime leeway_outbuf}
    set amp [format %.4g [expr {$swing / 2}]]
    set trel 1e-9
    # the first divout rise comes 8 CK2 cycles after the release (pre = 0)
    set t2 [expr {2.0 / $f0}]
    set tstop [expr {$trel + 10.5 * $t2}]
    set tsave [expr {$trel + 6 * $t2}]
    set pre {}
    set div16 {vdd vdd vss 0 en en ck2p ck2p ck2n ck2n rst_n rst_n ck2c ck2c divout divout}
    for {set b 0} {$b < 8} {incr b} {
        lappend pre "Vpre$b pre$b 0 0"
        lappend div16 pre$b pre$b j$b j$b
    }
    set netlist [sim::netlist $dir $cells]
    set circuit "* divider path and output buffer on a tank of $amp V a side at $f0 Hz
.include [sim::header $dir]
.include $netlist
Vdd vdd 0 \{vdd\}
Ven en 0 \{vdd\}
Vtp tp 0 sin(\{vdd\} $amp $f0 0 0 0)
Vtn tn 0 sin(\{vdd\} $amp $f0 0 0 180)
Vrst rst_n 0 pwl(0 0 $trel 0 [expr {$trel + 50e-12}] \{vdd\})
Vpsel psel 0 0
[join $pre \n]
Iib_div vdd ib_div 50u
Iib_buf vdd ib_buf 50u
[noise::instance $netlist leeway_div2_cml Xdiv2 {vdd vdd vss 0 ip tp in tn ck2p ck2p ck2n ck2n en en ib_div ib_div}]
[noise::instance $netlist leeway_div16_tspc Xdiv16 $div16]
[noise::instance $netlist leeway_retime Xrt {vdd vdd vss 0 ck2c ck2c d divout psel psel q q}]
* the TDC's stop input and ~20 um of wire
Cstop q 0 10f
[noise::instance $netlist leeway_outbuf Xob {vdd vdd vss 0 ip tp in tn en en ib_buf ib_buf out out}]
Cout out 0 100f
.ic v(xob.q)=\{vdd\} v(xob.m)=\{vdd\} v(xob.mb)=0 v(xob.s)=0 v(xob.qd)=\{vdd\}"
    set driven {vdd en tp tn rst_n psel pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7}
    set chains [list \
        [list div_retime {ck2p,ck2n xdiv16.co xdiv16.c1 xdiv16.c2 ck2c xrt.qa xrt.a1 xrt.a2 xrt.a3 xrt.m q} rise first] \
        [list outbuf {xob.cp,xob.cn xob.s1 xob.s3 xob.v1 xob.v2 xob.g xob.h xob.k out} rise last]]
    return [noise::edges $dir div_outbuf $circuit $tstop $tsave $driven $chains]
}

# The TDC's two lines up to the lock taps (15 and 16), and the dither delay
# from REF to the start when the netlist has it (d = 3).
proc noise::tdc_dither {dir dt} {
    set cells {leeway_tdc}
    set dither [expr {[file exists [sim::path spice/leeway_dither.spice]] || [info exists ::env(SIGNOFF_NETLIST)]}]
    if {$dither} { lappend cells leeway_dither }
    set netlist [sim::netlist $dir $cells]
    set f [open $netlist]
    set dither [regexp -nocase {\.subckt\s+leeway_dither\s} [read $f]]
    close $f
    set tref 0.5e-9
    set tstop [expr {$tref + 2.0e-9}]
    set lag [expr {16.0 * $dt}]
    set q {}
    set tdc {vdd vdd vss 0 en en start start stop stop rst rst}
    for {set i 0} {$i < 32} {incr i} {
        lappend q q$i
        lappend tdc q$i q$i
    }
    set loads {}
    foreach n $q { lappend loads "C$n $n 0 5f" }
    if {$dither} {
        set entry "Vd0 d0 0 \{vdd\}\nVd1 d1 0 \{vdd\}\nVd2 d2 0 0\n[noise::instance $netlist leeway_dither Xdither {vdd vdd vss 0 en en ref ref d0 d0 d1 d1 d2 d2 start start}]"
        set driven {vdd en rst d0 d1 d2 refs stops}
    } else {
        set entry "Rstart ref start 1"
        set driven {vdd en rst refs stops}
    }
    set circuit "* TDC lines[expr {$dither ? { and dither} : {}}], stop [format %.3g [expr {$lag * 1e12}]] ps after REF
.include [sim::header $dir]
.include $netlist
Vdd vdd 0 \{vdd\}
Ven en 0 \{vdd\}
* rst as the logic drives it, high while REF is low: the lines start idle
Vrst rst 0 pwl(0 \{vdd\} [expr {$tref + 30e-12}] \{vdd\} [expr {$tref + 60e-12}] 0)
* REF and DIV_RT: 30 ps edges through 200 ohm
Vref refs 0 pwl(0 0 $tref 0 [expr {$tref + 30e-12}] \{vdd\})
Rref refs ref 200
Vstop stops 0 pwl(0 0 [expr {$tref + $lag}] 0 [expr {$tref + $lag + 30e-12}] \{vdd\})
Rstop stops stop 200
$entry
[noise::instance $netlist leeway_tdc Xtdc $tdc]
* the logic's inputs and wire on every output
[join $loads \n]"
    set start {xtdc.s0}
    set stop {xtdc.p0}
    for {set k 0} {$k < 8} {incr k} {
        lappend start xtdc.sa$k xtdc.s[expr {$k + 1}]
        lappend stop xtdc.pa$k xtdc.p[expr {$k + 1}]
    }
    set chains [list [list tdc_lines $start both first] [list tdc_lines $stop both first]]
    if {$dither} { lappend chains [list dither {xdither.n1 start} rise first] }
    set lines [noise::edges $dir tdc_dither $circuit $tstop 0.3e-9 $driven $chains]
    return [list $dither $lines]
}

# A DC current of noise::push across one device, from the operating point
# on: the same transient as the ISF runs up to their first kick. The shift
# of the frequency is the device's true pushing, with every slow node
# averaged as the oscillation averages it.
proc noise::dco_push {dir codes period devices name index} {
    variable step
    variable spacing
    variable push
    set settle $dco::settle
    set dv [lsearch -inline -index 0 $devices $name]
    set tstop [expr {$settle + $spacing * $period}]
    set deck "[noise::dco_circuit $dir $codes]
* $push A across $name, drain to source
Ipush [lindex $dv 2] [lindex $dv 3] dc $push
.ic v(tp)=\{vdd+0.05\} v(tn)=\{vdd-0.05\}
.options method=trap
.save v(tp) v(tn)
.control
tran $step $tstop 0 $step
rusage all
let vd = v(tp) - v(tn)
wrdata [file join $dir dco_push_$index.txt] vd
.endc
.end
"
    set out [sim::run $dir dco_push_$index.cir $deck [expr {int(1.25 * $tstop / $step) + 400}]]
    noise::count $out "([file join $dir dco_push_$index.log])"
    return [file join $dir dco_push_$index.txt]
}

# the budget

# The jitter budget at the loop's parameters (params: kdco_hz dt_ps s gcb
# codes f0, latency optional). Runs the decks in dir/noise, then
# model/noise_budget.py on them. Returns a dict: jitter_ps, l1mhz_dbc (the
# free-running DCO with leeway_bias), l1mhz_core_dbc (its own devices),
# sources (source -> ps rms), csv, tag, points, dither_estimated, log.
proc noise::budget {dir params} {
    variable points
    variable phases
    variable charge
    variable push
    set points 0
    foreach key {kdco_hz dt_ps s gcb codes f0} {
        if {![dict exists $params $key]} { sim::fail "noise::budget: params lack '$key'" }
    }
    set codes [dict get $params codes]
    if {[dict get $codes gcb] != [dict get $params gcb]} { sim::fail "noise::budget: codes give GCB [dict get $codes gcb], params [dict get $params gcb]" }
    set f0 [dict get $params f0]
    set latency [expr {[dict exists $params latency] ? [dict get $params latency] : 1.0}]
    set dir [file join $dir noise]
    file delete -force $dir
    file mkdir $dir

    # DCO: bias points, ISF, noise at the bias points, flicker signs, pushing
    set bias [noise::dco_bias $dir $codes]
    set period [dict get $bias period]
    noise::dco_isf $dir $codes $period 1
    noise::dco_isf $dir $codes $period -1
    set devices [noise::dco_noise $dir $codes $bias [expr {1.0 / $period}]]
    set top [noise::dco_flicker_top $dir $devices]
    noise::dco_signs $dir $codes $bias $devices $top
    # pushing runs for the devices with the most flicker in the phase
    if {[catch {exec python3 $noise::script rank $dir $phases $charge 2>@1} out] || ![regexp -line {^rank = (.+)$} $out -> order]} {
        sim::fail "noise: model/noise_budget.py could not rank the flicker devices in $dir: $out"
    }
    set pushed [lrange $order 0 [expr {$noise::pushes - 1}]]
    set k 0
    foreach name $pushed { noise::dco_push $dir $codes $period $devices $name $k; incr k }

    # edges: divider path, output buffer, TDC lines and dither
    set edges [noise::divider_outbuf $dir [expr {1.0 / $period}] [dict get $bias swing]]
    lassign [noise::tdc_dither $dir [expr {[dict get $params dt_ps] * 1e-12}]] has_dither lines
    lappend edges {*}$lines
    if {!$has_dither} {
        # no dither cell in the netlist: two start-line stages stand for it
        # (the dither delay is the start line's stage)
        foreach e $lines {
            if {[lindex $e 1] in {xtdc.sa1 xtdc.s2}} { lappend edges [lreplace $e 0 0 dither] }
        }
    }

    set manifest [file join $dir budget.txt]
    set f [open $manifest w]
    puts $f "# inputs of model/noise_budget.py, written by benches/lib/noise.tcl"
    puts $f "run = $dir"
    puts $f "corner = [sim::corner]"
    puts $f "f0 = $f0"
    puts $f "kdco_hz = [dict get $params kdco_hz]"
    puts $f "dt_ps = [dict get $params dt_ps]"
    puts $f "s = [dict get $params s]"
    puts $f "latency = $latency"
    puts $f "dco_dir = $dir"
    puts $f "dco_phases = $phases"
    puts $f "dco_charge = $charge"
    puts $f "dco_pushed = $pushed"
    puts $f "dco_push_a = $push"
    puts $f "dither_estimated = [expr {!$has_dither}]"
    foreach e $edges { puts $f "edge = [join $e]" }
    close $f

    set csv [file join $dir phase_noise.csv]
    if {[catch {exec python3 $noise::script $manifest $csv 2>@1} out]} {
        sim::fail "noise: model/noise_budget.py failed on $manifest: $out"
    }
    set f [open [file join $dir budget.log] w]
    puts $f $out
    close $f
    set sources [dict create]
    foreach name {tdc_quant dco_thermal dco_flicker bias_flicker fine_quant div_retime tdc_lines dither outbuf} {
        dict set sources $name [sim::value $out jitter_${name}_ps "([file join $dir budget.log])"]
    }
    return [dict create jitter_ps [sim::value $out jitter_ps "($dir)"] \
        l1mhz_dbc [sim::value $out dco_l1mhz_dbc "($dir)"] l1mhz_core_dbc [sim::value $out dco_l1mhz_core_dbc "($dir)"] \
        sources $sources csv $csv tag model \
        points $points dither_estimated [expr {!$has_dither}] log [file join $dir budget.log]]
}

# Alone: CORNER=tt tclsh benches/lib/noise.tcl [key value ...] with the
# loop's parameters (kdco_hz dt_ps s f0 latency aic cap aif fine gcb); those
# not given take typical values, and the run says so.
if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    set typical [dict create kdco_hz 73e3 dt_ps 10.8 s 0 f0 4.0e9 latency 1 aic 2 cap 16 aif 4 fine 128 gcb 0]
    set given [dict create]
    foreach {k v} $argv {
        if {![dict exists $typical $k]} { sim::fail "noise: unknown parameter '$k'" }
        if {![string is double -strict $v]} { sim::fail "noise: $k = '$v' is not a number" }
        dict set given $k $v
    }
    set p [dict merge $typical $given]
    set codes [dict create]
    foreach k {aic cap aif fine gcb} { dict set codes $k [expr {int([dict get $p $k])}] }
    dict set p codes $codes
    set assumed [lmap k [dict keys $typical] {expr {[dict exists $given $k] ? [continue] : $k}}]
    if {[llength $assumed]} { puts "typical values (not measured here): $assumed" }
    set r [noise::budget [sim::rundir noise] $p]
    dict for {name ps} [dict get $r sources] { sim::figure jitter_${name}_ps $ps }
    sim::figure dco_l1mhz_dbc [dict get $r l1mhz_dbc] %.2f
    sim::figure dco_l1mhz_core_dbc [dict get $r l1mhz_core_dbc] %.2f
    sim::figure jitter_ps [dict get $r jitter_ps]
    puts "csv = [dict get $r csv]"
    puts "tag = [dict get $r tag]"
}
