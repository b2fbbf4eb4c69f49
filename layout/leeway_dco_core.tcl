# leeway_dco_core: the DCO core less its coil, from the kit's device generators

# Rows of devices stand between routing channels: sources and drains drop on
# Metal2 to Metal3 tracks in the channel below a row, gates rise to tracks in
# the channel above. Nets that span channels go through a Metal4 spine on the
# left edge, or through Metal4 jumpers where the wire must stay short (tank,
# x nodes, tails and the bank's inner nodes). The tank reaches TopMetal2 at the
# top edge, where the coil sits.

file mkdir build/layout
load leeway_dco_core
snap internal
box 0 0 0 0

# geometry
namespace import -force ::tcl::mathop::*
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

# A via is 0.2 um square; the wires through it give the end enclosure.
proc via {type x y {half 0.1}} {
    if {$type eq "m2contact"} { rect metal1 [- $x 0.2] [- $y 0.15] [+ $x 0.2] [+ $y 0.15] }
    rect $type [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

proc spot {name} {
    goto $name
    lrange [box values] 0 1
}

# placement
# A device is {name model w l nf D G S}; a resistor is {name rppd w l R1 R2};
# {gap um} leaves room. Fingers stand for the schematic's m.
set rowgap 0.6

proc body {kind} { expr {$kind in {p sg13_lv_pmos} ? "vdd" : "vss"} }

proc place {dev x y} {
    lassign $dev name model w l
    box $x $y $x $y
    if {$model eq "rppd"} {
        magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 1
    } else {
        # Gate contacts sit further from narrow diffusions than the generator's
        # default, whose gate strap otherwise lands too close to the contacts.
        magic::gencell sg13g2::$model $name w $w l $l nf [lindex $dev 4] \
            guard 0 conn_gates 1 botc 0 viasrc 0 viadrn 0 \
            gate_to_polycont [expr {$w < 0.3 ? 0.5 : 0.36}]
    }
    select cell $name
    move to $x $y
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# the nets a row needs below (sources, drains, body) and above (gates)
proc row_nets {kind devices} {
    set below [list [body $kind]]
    set above {}
    foreach dev $devices {
        if {[lindex $dev 0] eq "gap"} continue
        if {[lindex $dev 1] eq "rppd"} {
            lappend above [lindex $dev 4]
            lappend below [lindex $dev 5]
        } else {
            lassign $dev name model w l nf d gate s
            lappend below $d $s
            lappend above $gate
        }
    }
    list [tank_apart [lsort -unique $below]] [tank_apart [lsort -unique $above]]
}

# tp at one side of a channel and tn at the other, each with room around it
proc tank_apart {nets} {
    set inner [lsearch -all -inline -not -regexp $nets {^t[pn]$}]
    set out $inner
    if {"tp" in $nets} { set out [linsert $out 0 tp] }
    if {"tn" in $nets} { lappend out tn }
    return $out
}

# track y of each net in a channel from its bottom
proc channel {name nets y} {
    global track width
    set y [+ $y 0.3]
    foreach net $nets {
        set w [expr {[info exists width($net)] ? $width($net) : 0.2}]
        set room [expr {$net in {tp tn} || $net in $::quiet ? 1.0 : 0.3}]
        set y [+ $y [+ [/ $w 2.0] [- $room 0.3]]]
        set track($name,$net) [g $y]
        set y [+ $y [+ [/ $w 2.0] $room]]
    }
    return [g $y]
}

# one stub: Metal2 from a terminal to its net's track, via2 there
proc stub {chan net x y} {
    global track reach
    set ty $track($chan,$net)
    if {$ty < $y} { rect metal2 [- $x 0.1] [- $ty 0.15] [+ $x 0.1] $y } \
    else          { rect metal2 [- $x 0.1] $y [+ $x 0.1] [+ $ty 0.15] }
    via m3contact $x $ty
    lappend reach($chan,$net) $x
}

# A row with its channels returns the y of the next row. Each row stands in
# its own tie ring (substrate ties for nMOS, n-well ties for pMOS), whose lower
# side is the body rail.
set ring 0.6
proc row {name kind devices y0} {
    global track rowgap rows ring
    lassign [row_nets $kind $devices] below above
    set below [concat $below $::extra($name,sd)]
    set above [concat $above $::extra($name,g)]
    set ybot [+ [channel $name.sd $below $y0] 0.5]
    set ydev [+ $ybot [+ $ring 0.34]]
    set x [+ $::xrow [+ $ring 0.34]]
    set top $ydev
    set ties {}
    set sd {}
    set gates {}
    foreach dev $devices {
        if {[lindex $dev 0] eq "gap"} { set x [+ $x [lindex $dev 1]]; continue }
        set bb [place $dev $x $ydev]
        set x [+ [lindex $bb 2] 0.6]
        if {[lindex $bb 3] > $top} { set top [lindex $bb 3] }
        set name_ [lindex $dev 0]
        if {[lindex $dev 1] eq "rppd"} {
            lappend ties [spot $name_/B]
            lappend gates [list [lindex $dev 4] {*}[spot $name_/R1]]
            lappend sd [list [lindex $dev 5] {*}[spot $name_/R2]]
            continue
        }
        lassign $dev n model w l nf d gate s
        if {$nf == 1} {
            lassign [spot $name_/D] x0 yd
            set x1 [lindex [spot $name_/S] 0]
        } else {
            lassign [spot $name_/D0] x0 yd
            set x1 [lindex [spot $name_/S1] 0]
        }
        # Sources and drains stay on Metal1 over the device and reach Metal2
        # below it, which keeps drain to source coupling low on the tank.
        set yv [- $yd [+ [expr {max($w / 2.0, 0.16)}] 0.25]]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [+ $x0 [* $k [- $x1 $x0]]]
            rect metal1 [- $xk 0.15] [- $yv 0.15] [+ $xk 0.15] $yd
            rect m2contact [- $xk 0.1] [- $yv 0.1] [+ $xk 0.1] [+ $yv 0.1]
            lappend sd [list [expr {$k % 2 ? $s : $d}] $xk [+ $yv 0.2]]
        }
        lappend gates [list $gate {*}[spot $name_/G]]
    }
    set x [- $x 0.6]
    set rows($name) [list $::xrow $x]

    # tie ring
    set x1 $::xrow
    set x2 [+ $x [+ $ring 0.34]]
    set y2 [+ $top [+ $ring 0.34]]
    set tie [expr {$kind eq "p" ? "nsubstratencontact" : "psubstratepcontact"}]
    rect $tie $x1 $ybot $x2 [+ $ybot 0.34]
    rect $tie $x1 [- $y2 0.34] $x2 $y2
    rect $tie $x1 $ybot [+ $x1 0.34] $y2
    rect $tie [- $x2 0.34] $ybot $x2 $y2
    if {$kind eq "p"} { rect nwell [- $x1 0.4] [- $ybot 0.4] [+ $x2 0.4] [+ $y2 0.4] }
    set yr [+ $ybot 0.17]
    foreach t $ties {
        lassign $t tx ty
        rect metal1 [- $tx 0.15] $yr [+ $tx 0.15] $ty
    }
    rect metal1 [- $x1 0.7] [- $yr 0.15] $x1 [+ $yr 0.15]
    via m2contact [- $x1 0.45] $yr
    rect metal2 [- $x1 0.55] $yr [- $x1 0.35] [+ $yr 0.2]
    stub $name.sd [body $kind] [- $x1 0.45] $yr

    foreach t $sd { stub $name.sd {*}$t }
    set ytop [channel $name.g $above [+ $y2 0.4]]
    foreach t $gates { stub $name.g {*}$t }
    return [+ $ytop $rowgap]
}

# rows, bottom to top
set n sg13_lv_nmos
set p sg13_lv_pmos


set rowdata(bias_n) [list n [concat {
    {XMen2 sg13_lv_nmos 0.3 0.13 1 enb en vss}
    {XMbd sg13_lv_nmos 1 0.5 2 ib_dco ib_dco vss}
    {XMbp sg13_lv_nmos 2 0.13 1 ib_dco en gc}
    {XMbz sg13_lv_nmos 0.3 0.13 1 gc enb vss}
    {XMdc sg13_lv_nmos 2.5 8 4 vss gc vss}
    {XMad sg13_lv_nmos 1 0.5 2 ib_ai ib_ai vss}
    {XMap sg13_lv_nmos 2 0.13 1 ib_ai en ga}
    {XMaz sg13_lv_nmos 0.3 0.13 1 ga enb vss}
    {XMda sg13_lv_nmos 2.5 8 2 vss ga vss}
    {XMpr sg13_lv_nmos 1 0.5 2 vp ga vss}
    {XMgb sg13_lv_nmos 1 0.5 2 vfp mirror_gate vss}
    {XMgx sg13_lv_nmos 0.4 0.5 1 gx mirror_gate vss}
    {XMgs sg13_lv_nmos 0.3 0.13 1 vfp aic1b gx}
    {XMi1n sg13_lv_nmos 0.15 0.13 1 aic1b aic1 vss}
    {XMh0z sg13_lv_nmos 0.15 0.13 1 h0 gcb0 vss}
    {XMh1z sg13_lv_nmos 0.15 0.13 1 h1 gcb1 vss}
    {XMh2z sg13_lv_nmos 0.15 0.13 1 h2 gcb2 vss}
    {XMh3z sg13_lv_nmos 0.15 0.13 1 h3 gcb3 vss}
    {XRt rppd 1 8.6 vfg vss}
}]]

set rowdata(bias_p) [list p {
    {XMen1 sg13_lv_pmos 0.6 0.13 1 enb en vdd}
    {XMbq sg13_lv_pmos 2 0.13 1 ib_dco enb gc}
    {XMaq sg13_lv_pmos 2 0.13 1 ib_ai enb ga}
    {XMi1p sg13_lv_pmos 0.3 0.13 1 aic1b aic1 vdd}
    {XMpd sg13_lv_pmos 1 0.5 4 vp vp vdd}
    {XMfd sg13_lv_pmos 1 1 10 vfp vfp vdd}
    {XMh0d sg13_lv_pmos 1 1 1 vfp vfp h0}
    {XMh1d sg13_lv_pmos 1 1 2 vfp vfp h1}
    {XMh2d sg13_lv_pmos 1 1 4 vfp vfp h2}
    {XMh3d sg13_lv_pmos 1 1 8 vfp vfp h3}
    {XMh0s sg13_lv_pmos 0.3 0.13 1 h0 gcb0 vdd}
    {XMh1s sg13_lv_pmos 0.6 0.13 1 h1 gcb1 vdd}
    {XMh2s sg13_lv_pmos 1.2 0.13 1 h2 gcb2 vdd}
    {XMh3s sg13_lv_pmos 2.4 0.13 1 h3 gcb3 vdd}
}]

# FINE current cells: equal 0.15 x 1 um units, a shorted dummy at each end
proc fine_cell {name drain fingers} { list XM${name}c sg13_lv_pmos 0.15 1 $fingers $drain vfp vdd }
proc fine_dummy {name} { list $name sg13_lv_pmos 0.15 1 2 vdd vdd vdd }
set rowdata(fine_1) [list p [list [fine_dummy XDf1a] [fine_cell fb0 fc0 1] [fine_cell fb1 fc1 2] \
    [fine_cell fb2 fc2 4] [fine_cell fb3 fc3 8] [fine_cell fu0 fuc0 16] [fine_cell fu1 fuc1 16] \
    [fine_cell fu2 fuc2 16] [fine_dummy XDf1b]]]
foreach {r first} {2 3 3 7 4 11} {
    set cells [list [fine_dummy XDf${r}a]]
    for {set i $first} {$i < $first + 4} {incr i} { lappend cells [fine_cell fu$i fuc$i 16] }
    lappend cells [fine_dummy XDf${r}b]
    set rowdata(fine_$r) [list p $cells]
}

# FINE switches in a row under their cells, each below its own cell so that
# the cell's drain stays short: a long one charges to vdd while the cell is
# off and dumps that charge into vfg when it turns on.
proc fine_switch {name drain} { list XM${name}s sg13_lv_nmos 0.3 0.13 1 $drain $name vfg }
set rowdata(fsw_1) [list n [list [fine_switch fb0 fc0] [fine_switch fb1 fc1] [fine_switch fb2 fc2] \
    [fine_switch fb3 fc3] [fine_switch fu0 fuc0] [fine_switch fu1 fuc1] [fine_switch fu2 fuc2]]]
foreach {r first} {2 3 3 7 4 11} {
    set rowdata(fsw_$r) [list n [lmap i [list $first [+ $first 1] [+ $first 2] [+ $first 3]] {fine_switch fu$i fuc$i}]]
}

set rowdata(tail) [list n {
    {XDt1 sg13_lv_nmos 1 0.5 2 vss vss vss}
    {XMt sg13_lv_nmos 1 0.5 52 tl gc vss}
    {XM1ta sg13_lv_nmos 1 0.5 10 s1a ga vss}
    {XM1tb sg13_lv_nmos 1 0.5 10 s1b ga vss}
    {XDt2 sg13_lv_nmos 1 0.5 2 vss vss vss}
    {XR1d rppd 2 7 s1a s1b}
}]

set rowdata(ai) [list n {
    {XDa1 sg13_lv_nmos 1 0.5 2 vss vss vss}
    {XM3t sg13_lv_nmos 1 0.5 40 s3 ga vss}
    {XMc0m sg13_lv_nmos 1 0.5 18 c0 ga vss}
    {XMc1m sg13_lv_nmos 1 0.5 36 c1 ga vss}
    {XDa2 sg13_lv_nmos 1 0.5 2 vss vss vss}
    {XMc0s sg13_lv_nmos 2 0.13 2 s3 aic0 c0}
    {XMc1s sg13_lv_nmos 2 0.13 4 s3 aic1 c1}
}]

# x-node loads in mirrored pairs
set rowdata(loads) [list p {
    {XMLp sg13_lv_pmos 1 0.5 13 xp vp vdd}
    {XM5p sg13_lv_pmos 4 0.5 4 xp vss vdd}
    {XM5n sg13_lv_pmos 4 0.5 4 xn vss vdd}
    {XMLn sg13_lv_pmos 1 0.5 13 xn vp vdd}
    {XMaf0 sg13_lv_pmos 0.35 0.75 1 xp aif0 xn}
    {XMaf1 sg13_lv_pmos 0.35 0.75 2 xp aif1 xn}
    {XMaf2 sg13_lv_pmos 0.35 0.75 4 xp aif2 xn}
    {XMtune sg13_lv_pmos 1.6 0.26 1 xp vfg xn}
}]

# cross-coupled pair and the active inductor's pairs, each A B B A; the tank
# nets take the shared middle diffusion of each two-finger device
set rowdata(core) [list n {
    {XM1a1 sg13_lv_nmos 3 0.13 2 xp tp s1a}
    {XM1b1 sg13_lv_nmos 3 0.13 2 xn tn s1b}
    {XM1b2 sg13_lv_nmos 3 0.13 2 xn tn s1b}
    {XM1a2 sg13_lv_nmos 3 0.13 2 xp tp s1a}
    {XMc1a sg13_lv_nmos 3 0.13 2 tl tn tp}
    {XMc2a sg13_lv_nmos 3 0.13 2 tl tp tn}
    {XMc2b sg13_lv_nmos 3 0.13 2 tl tp tn}
    {XMc1b sg13_lv_nmos 3 0.13 2 tl tn tp}
    {XM3a1 sg13_lv_nmos 5 0.13 2 s3 xp tn}
    {XM3b1 sg13_lv_nmos 5 0.13 2 s3 xn tp}
    {XM3b2 sg13_lv_nmos 5 0.13 2 s3 xn tp}
    {XM3a2 sg13_lv_nmos 5 0.13 2 s3 xp tn}
}]


# The rows under the core stand right of the others, so that the bank band
# above the core has room on both sides of it.
set shift 45.0
foreach r {tail ai loads core} { set rowdata($r) [list [lindex $rowdata($r) 0] [linsert [lindex $rowdata($r) 1] 0 [list gap $shift]]] }

set order {bias_n bias_p fine_1 fsw_1 fine_2 fsw_2 fine_3 fsw_3 fine_4 fsw_4 tail ai loads core}
foreach r $order { set extra($r,sd) {}; set extra($r,g) {} }

# The FINE reference mirrors XMgb and XMgx share one gate strap (mirror_gate)
# to ga; moving that strap to the gc track changes their gate net.
set extra(bias_n,g) {gc}


array set width {vdd 0.6 vss 0.6 tl 0.4 s3 0.4}

# Bias and tuning lines keep their distance from the code lines and the
# FINE cells' drains, whose edges otherwise kick the active inductor's bias
# (ga) and the tuning node by megahertz for nanoseconds. On the spine they
# stand left of the rails, the code lines right of them.
set quiet {ga gc gx ib_ai ib_dco vfg vfp vp}

set ports {vdd vss tp tn en ib_dco ib_ai aic0 aic1 cap0 cap1 cap2 cap3 cap4 aif0 aif1 aif2
    fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14
    gcb0 gcb1 gcb2 gcb3}
set local {tp tn xp xn tl s1a s1b s3 mirror_gate ka0 ka1 ka2 ka3 ka4 kb0 kb1 kb2 kb3 kb4
    fc0 fc1 fc2 fc3 fuc0 fuc1 fuc2 fuc3 fuc4 fuc5 fuc6 fuc7 fuc8 fuc9 fuc10 fuc11 fuc12 fuc13 fuc14}

# spine: one Metal4 column for each net that spans channels
foreach r $order {
    lassign $rowdata($r) kind devices
    lassign [row_nets $kind $devices] below above
    foreach net [concat $below $extra($r,sd)] { lappend chans($net) $r.sd }
    foreach net [concat $above $extra($r,g)] { lappend chans($net) $r.g }
}
foreach i {0 1 2 3 4} { lappend chans(cap$i) bank.g }
set spine {}
set switching {}
foreach net [lsort [array names chans]] {
    if {$net in {vss vdd} || $net in $local} continue
    if {[llength [lsort -unique $chans($net)]] > 1 || $net in $ports} {
        if {$net in $quiet} { lappend spine $net } else { lappend switching $net }
    }
}
set spine [concat $spine {vdd vss} $switching]
set x 0.5
foreach net $spine {
    set w [expr {$net in {vss vdd} ? 1.0 : 0.2}]
    set column($net) [list [+ $x [/ $w 2.0]] $w]
    set x [+ $x [+ $w 0.3]]
}
set xrow [g [+ $x 1.5]]

# place and stub every row
set y 0.0
foreach r $order {
    lassign $rowdata($r) kind devices
    if {[string match fsw_* $r]} {
        # each switch under the centre of its cell
        set x [+ $xrow [+ $ring 0.34]]
        set placed {}
        foreach dev $devices {
            select cell [string range [lindex $dev 0] 0 end-1]c
            lassign [box values] cx1 cy1 cx2
            select clear
            set gap [expr {max(0.0, ($cx1 + $cx2) / 2.0 - 0.4 - $x)}]
            lappend placed [list gap [g $gap]] $dev
            set x [+ $x [+ $gap 1.41]]
        }
        set devices $placed
    }
    set y [row $r $kind $devices $y]
}
set captop $y

# Metal4 verticals: spine, jumpers, drops; each claims its x over its y span
set claims {}
proc claim {x y1 y2 {w 0.2}} {
    foreach c $::claims {
        lassign $c cx cy1 cy2 cw
        if {abs($cx - $x) < ($w + $cw) / 2.0 + 0.3 && $y1 < $cy2 + 0.3 && $y2 > $cy1 - 0.3} { return 0 }
    }
    lappend ::claims [list $x $y1 $y2 $w]
    return 1
}
proc free_x {x y1 y2} {
    while {![claim $x $y1 $y2]} { set x [g [+ $x 0.5]] }
    return $x
}
proc net_tracks {net} {
    set ys {}
    foreach key [array names ::track *,$net] { lappend ys [list $key $::track($key)] }
    return $ys
}

# jumper: one Metal4 vertical through every track of a local net
proc jumper {net x} {
    set ys [lsort -real [lmap t [net_tracks $net] {lindex $t 1}]]
    set x [free_x [g $x] [- [lindex $ys 0] 0.15] [+ [lindex $ys end] 0.15]]
    rect metal4 [- $x 0.1] [- [lindex $ys 0] 0.15] [+ $x 0.1] [+ [lindex $ys end] 0.15]
    foreach t [net_tracks $net] {
        via via3 $x [lindex $t 1]
        lappend ::reach([lindex [split [lindex $t 0] ,] 0],$net) $x
    }
}

# bank band
# The bank's switches, pull-downs and pull-ups sit in a band between the core
# and the MIM arrays, so that each bit's inner nodes (ka on the tp side, kb on
# the tn side) stay short: every femtofarad there shrinks the CAP step. The
# rails and the cap lines run below the band, the inner nodes on Metal3
# levels above it, right under the MIM arrays, the smaller bits nearest. Switches in the middle,
# pull-downs and ka pull-ups to the left, kb pull-ups to the right. A stack
# is {name model w l m drain gate source}: m copies one above another.
select cell XMc1a
set left [lindex [box values] 0]
select cell XMc1b
set xc [g [/ [+ $left [lindex [box values] 2]] 2.0]]
select clear

set ybank [channel bank.s {vss vdd} $captop]
set ybank [channel bank.g {cap0 cap1 cap2 cap3 cap4} $ybank]
set ydev [g [+ $ybank 1.4]]
set bandtop [+ $ydev 13.6]
set level_y [+ $bandtop 1.6]
foreach net {ka0 kb0 ka1 kb1 ka2 kb2 ka3 kb3 ka4 kb4} {
    set level($net) [g $level_y]
    set level_y [+ $level_y 0.8]
}

proc stack {dev x y} {
    lassign $dev name model w l m
    box $x $y $x $y
    magic::gencell sg13g2::$model $name w $w l $l nf 1 m $m guard 0 viasrc 0 viadrn 0 \
        topc 1 botc 0 viagate 0 gate_to_polycont [expr {$w < 0.3 ? 0.5 : 0.36}]
    select cell $name
    move to $x $y
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# contact points of a stack's terminal, one a copy
proc contacts_of {name terminal m} {
    set out {}
    for {set k 0} {$k < $m} {incr k} {
        lappend out [spot $name/[expr {$m == 1 ? $terminal : "$terminal$k"}]]
    }
    return $out
}

# a Metal1 column between y1 and y2 with vias up to Metal3 at y
proc column_m3 {x y1 y2 y} {
    rect metal1 [- $x 0.1] [expr {min($y1, $y - 0.25)}] [+ $x 0.1] [expr {max($y2, $y + 0.25)}]
    rect metal1 [- $x 0.15] [- $y 0.25] [+ $x 0.15] [+ $y 0.25]
    rect m2contact [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
    rect metal2 [- $x 0.15] [- $y 0.28] [+ $x 0.15] [+ $y 0.28]
    rect m3contact [- $x 0.1] [- $y 0.1] [+ $x 0.1] [+ $y 0.1]
}

# Place a group of stacks from x rightwards and return the right edge. Drains
# and sources join on Metal1 columns just outside each stack, clear of the
# gate straps; the gates join on a column down the middle.
set stack_gap 1.4
proc stack_group {stacks x} {
    global ydev level track reach stack_gap
    foreach dev $stacks {
        lassign $dev name model w l m d gate s
        # tops level with the band's top, so the drains' columns stay short
        set bb [stack $dev $x [g [- $::bandtop [+ 1.45 [* 1.65 [- $m 1]]]]]]
        lassign $bb bx1 by1 bx2 by2
        set xl [- $bx1 0.35]
        set xr [+ $bx2 0.35]
        set ys {}
        foreach c [contacts_of $name D $m] {
            lassign $c cx cy
            rect metal1 [- $xl 0.1] [- $cy 0.1] [+ $cx 0.1] [+ $cy 0.1]
            lappend ys $cy
        }
        column_m3 $xl [- [tcl::mathfunc::min {*}$ys] 0.1] [tcl::mathfunc::max {*}$ys] $level($d)
        lappend reach(level,$d) $xl
        set ys {}
        foreach c [contacts_of $name S $m] {
            lassign $c cx cy
            rect metal1 [- $cx 0.1] [- $cy 0.1] [+ $xr 0.1] [+ $cy 0.1]
            lappend ys $cy
        }
        column_m3 $xr [tcl::mathfunc::min {*}$ys] [+ [tcl::mathfunc::max {*}$ys] 0.1] $track(bank.s,$s)
        lappend reach(bank.s,$s) $xr
        set gx [g [/ [+ $bx1 $bx2] 2.0]]
        set gys [lmap c [contacts_of $name G $m] {lindex $c 1}]
        column_m3 $gx [tcl::mathfunc::min {*}$gys] [tcl::mathfunc::max {*}$gys] $track(bank.g,$gate)
        lappend reach(bank.g,$gate) $gx
        set x [+ $bx2 $stack_gap]
    }
    return [- $x $stack_gap]
}

# a tie block on the band's full height, joined to its rail below
proc tie {kind x} {
    global ydev bandtop track reach
    set layer [expr {$kind eq "p" ? "nsubstratencontact" : "psubstratepcontact"}]
    set net [expr {$kind eq "p" ? "vdd" : "vss"}]
    rect $layer $x $ydev [+ $x 0.34] $bandtop
    column_m3 [+ $x 0.17] $ydev $bandtop $track(bank.s,$net)
    lappend reach(bank.s,$net) [+ $x 0.17]
}

# switches at the band's top, gates down, drains (ka) and sources (kb)
# strapped above on Metal2
set sw_widths 0
foreach i {0 1 2 3 4} { set sw_widths [+ $sw_widths [* 0.51 [expr {1 << $i}]] 2.3] }
set x [g [- $xc [/ $sw_widths 2.0]]]
set sw_left $x
set ysw [g [- $bandtop 2.05]]
tie n [- $x 1.2]
foreach i {0 1 2 3 4} {
    set nf [expr {1 << $i}]
    box $x $ysw $x $ysw
    magic::gencell sg13g2::$n XMk$i w 1.5 l 0.13 nf $nf guard 0 conn_gates 1 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0
    select cell XMk$i
    move to $x $ysw
    select cell XMk$i
    set bb [box values]
    select clear
    if {$nf == 1} {
        lassign [spot XMk$i/D] x0 yd
        set x1 [lindex [spot XMk$i/S] 0]
    } else {
        lassign [spot XMk$i/D0] x0 yd
        set x1 [lindex [spot XMk$i/S1] 0]
    }
    set yD [+ [lindex $bb 3] 0.5]
    set yS [+ [lindex $bb 3] 1.2]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [+ $x0 [* $k [- $x1 $x0]]]
        set yk [expr {$k % 2 ? $yS : $yD}]
        rect metal1 [- $xk 0.08] $yd [+ $xk 0.08] [+ $yk 0.15]
        rect m2contact [- $xk 0.1] [- $yk 0.1] [+ $xk 0.1] [+ $yk 0.1]
        rect metal1 [- $xk 0.15] [- $yk 0.15] [+ $xk 0.15] [+ $yk 0.15]
    }
    set xlast [+ $x0 [* $nf [- $x1 $x0]]]
    # ka: drain strap, then up on Metal2 at its left end
    set xa [- $x0 0.6]
    rect metal2 [- $xa 0.1] [- $yD 0.15] [+ $xlast 0.15] [+ $yD 0.15]
    rect metal2 [- $xa 0.1] $yD [+ $xa 0.1] [+ $level(ka$i) 0.15]
    via m3contact $xa $level(ka$i)
    lappend reach(level,ka$i) $xa
    # kb: source strap, then up at its right end
    set xb [+ $xlast 0.6]
    rect metal2 [- $x1 0.15] [- $yS 0.15] [+ $xb 0.1] [+ $yS 0.15]
    rect metal2 [- $xb 0.1] $yS [+ $xb 0.1] [+ $level(kb$i) 0.15]
    via m3contact $xb $level(kb$i)
    lappend reach(level,kb$i) $xb
    lassign [spot XMk$i/G] gx gy
    column_m3 $gx $gy $gy $track(bank.g,cap$i)
    lappend reach(bank.g,cap$i) $gx
    set x [g [+ [lindex $bb 2] 2.3]]
}
set sw_right [- $x 2.3]
tie n [+ $sw_right 0.9]

# pull-downs, left of the switches
set pd {}
foreach {i part m} {4 _1 8 4 _2 8 3 "" 8 2 "" 4 1 "" 2 0 "" 1} {
    lappend pd [list XMkd$i$part $n 0.15 0.5 $m ka$i cap$i vss]
}
set pd_width [+ [* 6 1.24] [* 5 $stack_gap]]
set x [g [- $sw_left [+ 2.2 $pd_width]]]
tie n [- $x 1.2]
set pd_left $x
stack_group $pd $x

# ka pull-ups in their well, left of the pull-downs
set pua {}
set pub {}
foreach {i part m} {4 _1 8 4 _2 8 3 "" 8 2 "" 4 1 "" 2 0 "" 1} {
    lappend pua [list XMku${i}a$part $p 0.15 3 $m ka$i cap$i vdd]
}
foreach {i part m} {0 "" 1 1 "" 2 2 "" 4 3 "" 8 4 _1 8 4 _2 8} {
    lappend pub [list XMku${i}b$part $p 0.15 3 $m kb$i cap$i vdd]
}
set pu_width [+ [* 6 4.36] [* 5 $stack_gap]]
set x [g [- $pd_left [+ 4.0 $pu_width]]]
set pua_left $x
tie p [- $x 1.2]
set x [stack_group $pua $x]
tie p [+ $x 0.9]
rect nwell [- $pua_left 2.0] [- $ydev 0.8] [+ $x 2.0] [+ $bandtop 0.8]

# kb pull-ups in theirs, right of the switches
set x [g [+ $sw_right 4.5]]
set pub_left $x
tie p [- $x 1.2]
set x [stack_group $pub $x]
tie p [+ $x 0.9]
rect nwell [- $pub_left 2.0] [- $ydev 0.8] [+ $x 2.0] [+ $bandtop 0.8]

set captop [+ $level_y 0.4]

# spine columns
foreach net $spine {
    lassign $column($net) x w
    set ys [lsort -real [lmap t [net_tracks $net] {lindex $t 1}]]
    set y1 [- [lindex $ys 0] 0.3]
    set y2 [+ [lindex $ys end] 0.6]
    claim $x $y1 $y2 $w
    rect metal4 [- $x [/ $w 2.0]] $y1 [+ $x [/ $w 2.0]] $y2
    set top($net) [list $x $w $y2]
    foreach t [net_tracks $net] {
        set tw [expr {[info exists width($net)] ? $width($net) : 0.2}]
        set vx [expr {$w > 0.5 ? [- [/ $w 2.0] 0.1] : 0.1}]
        set vy [expr {$tw > 0.5 ? [- [/ $tw 2.0] 0.1] : 0.1}]
        set ty [lindex $t 1]
        rect via3 [- $x $vx] [- $ty $vy] [+ $x $vx] [+ $ty $vy]
        lappend reach([lindex [split [lindex $t 0] ,] 0],$net) [- $x [/ $w 2.0]]
    }
}

# tank: a TopMetal2 strap a side from the core's tracks to the top edge
select cell XMc1a
set left [lindex [box values] 0]
select cell XMc1b
set xc [g [/ [+ $left [lindex [box values] 2]] 2.0]]
select clear
proc tower {net x y} {
    claim $x [- $y 0.3] [+ $y 0.3] 0.4
    via via3 $x $y
    rect metal4 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    via via4 $x $y
    rect metal5 [- $x 0.45] [- $y 0.45] [+ $x 0.45] [+ $y 0.45]
    via via5 $x $y 0.31
    rect metal6 [- $x 1.0] [- $y 1.0] [+ $x 1.0] [+ $y 1.0]
    via via6 $x $y 0.95
    foreach chan {core.sd core.g} { lappend ::reach($chan,$net) $x }
}
set strapx(tp) [- $xc 5.0]
set strapx(tn) [+ $xc 5.0]
foreach net {tp tn} {
    jumper $net $strapx($net)
    tower $net $strapx($net) $track(core.g,$net)
}

# MIM bank: 4 x 8 units a side, mirrored about the core's centre; bit 4
# fills the two outer columns, bit 3 the next, bits 2, 1 and 0 the inner one
set capx 3.0
set capy 3.7
set capy0 [g [+ $captop 1.6]]
set columns {{{4 0 7}} {{4 0 7}} {{3 0 7}} {{0 0 0} {1 1 2} {2 3 6}}}
foreach side {p n} plate {ka kb} net {tp tn} {
    for {set j 0} {$j < 4} {incr j} {
        set cx [expr {$side eq "p" ? $xc - 6.0 - (4 - $j) * $capx + $capx / 2.0
                                   : $xc + 6.0 + (4 - $j) * $capx - $capx / 2.0}]
        set segments [lindex $columns $j]
        set k 0
        foreach seg $segments {
            lassign $seg bit r1 r2
            for {set r $r1} {$r <= $r2} {incr r} {
                set ux [g [- $cx 1.225]]
                set uy [g [+ $capy0 [* $r $capy]]]
                box $ux $uy $ux $uy
                set name XCk$side${bit}_${j}_$r
                magic::gencell sg13g2::cap_cmim $name w 1.25 l 1.25 wmin 1.25 lmin 1.25
                select cell $name
                move to $ux $uy
                select clear
                # At 1.25 um the generator's contact area is too small for a
                # TopVia1, so the contact is widened to the whole MIM.
                rect mimcapcontact [+ $ux 0.6] [+ $uy 0.6] [+ $ux 1.85] [+ $uy 1.85]
                if {$r > $r1} { rect metal5 $ux [- $uy [- $capy 2.45]] [+ $ux 2.45] $uy }
            }
            # bottom plate down to its track
            set uy [g [+ $capy0 [* $r1 $capy]]]
            set dx [expr {[llength $segments] > 1 ? $cx - 1.0 + 1.0 * $k : $cx}]
            if {$side eq "n"} { set dx [expr {[llength $segments] > 1 ? $cx + 1.0 - 1.0 * $k : $cx}] }
            set dx [g $dx]
            rect metal5 [- $cx 1.225] [- $uy 0.5] [+ $cx 1.225] $uy
            set vy [- $uy 0.32]
            set ty $level($plate$bit)
            claim $dx [- $ty 0.15] [+ $vy 0.1]
            via via4 $dx $vy
            rect metal4 [- $dx 0.1] [- $ty 0.15] [+ $dx 0.1] [+ $vy 0.15]
            via via3 $dx $ty
            lappend reach(level,$plate$bit) $dx
            incr k
        }
    }
    # top plates: a TopMetal1 bar a row, to the strap
    set sx $strapx($net)
    for {set r 0} {$r < 8} {incr r} {
        set yc [+ $capy0 [+ [* $r $capy] 1.225]]
        if {$side eq "p"} {
            rect metal6 [- $xc [+ 6.0 [* 4 $capx]]] [- $yc 0.82] [+ $sx 1.5] [+ $yc 0.82]
        } else {
            rect metal6 [- $sx 1.5] [- $yc 0.82] [+ $xc [+ 6.0 [* 4 $capx]]] [+ $yc 0.82]
        }
        rect metal6 [- $sx 1.5] [- $yc 1.0] [+ $sx 1.5] [+ $yc 1.0]
        via via6 $sx $yc 0.95
    }
    set ytop [g [+ $capy0 [+ [* 8 $capy] 0.5]]]
    rect metal7 [- $sx 1.5] [- $track(core.sd,$net) 1.0] [+ $sx 1.5] $ytop
    box [- $sx 1.5] [- $ytop 1.0] [+ $sx 1.5] $ytop
    label $net c metal7
    port make
}

# local nets: one Metal4 jumper each, near their devices
foreach net {xp xn} { jumper $net [lindex $reach(core.g,$net) 0] }
foreach net {tl s1a s1b s3} { jumper $net [+ [lindex $reach(core.sd,$net) 0] 0.25] }

# the bank's inner nodes on Metal3 levels under the band
foreach net [array names level] {
    set xs [lsort -real $reach(level,$net)]
    rect metal3 [- [lindex $xs 0] 0.15] [- $level($net) 0.1] [+ [lindex $xs end] 0.15] [+ $level($net) 0.1]
}

foreach net {fc0 fc1 fc2 fc3 fuc0 fuc1 fuc2 fuc3 fuc4 fuc5 fuc6 fuc7 fuc8 fuc9 fuc10 fuc11 fuc12 fuc13 fuc14} {
    set chan [lindex [lsearch -all -inline [array names reach] fsw_*.sd,$net] 0]
    jumper $net [lindex $reach($chan) 0]
}

# gate strap of XMgb and XMgx: mirror_gate to ga (to gc when that change comes)
proc strap {from to} {
    set y1 $::track(bias_n.g,$from)
    set y2 $::track(bias_n.g,$to)
    set x [free_x [g [+ [lindex $::reach(bias_n.g,$from) 0] 0.6]] [- [expr {min($y1,$y2)}] 0.15] [+ [expr {max($y1,$y2)}] 0.15]]
    rect metal4 [- $x 0.1] [- [expr {min($y1,$y2)}] 0.15] [+ $x 0.1] [+ [expr {max($y1,$y2)}] 0.15]
    via via3 $x $y1
    via via3 $x $y2
    lappend ::reach(bias_n.g,$from) $x
    lappend ::reach(bias_n.g,$to) $x
}
strap mirror_gate ga

# Metal3 tracks over their reach
foreach key [array names track] {
    lassign [split $key ,] chan net
    if {![info exists reach($key)]} continue
    set xs [lsort -real $reach($key)]
    set tw [expr {[info exists width($net)] ? $width($net) : 0.2}]
    set y $track($key)
    set x2 [+ [lindex $xs end] 0.15]
    if {$x2 < [+ [lindex $xs 0] 0.6]} { set x2 [+ [lindex $xs 0] 0.6] }
    rect metal3 [- [lindex $xs 0] 0.15] [- $y [/ $tw 2.0]] $x2 [+ $y [/ $tw 2.0]]
}

# port labels at the spine's top
foreach net $spine {
    if {$net ni $ports} continue
    lassign $top($net) x w y
    box [g [- $x [/ $w 2.0]]] [g [- $y 0.4]] [g [+ $x [/ $w 2.0]]] [g $y]
    label $net c metal4
    port make
}

select top cell
gds write build/layout/leeway_dco_core.gds
puts "cell [box values]"
quit -noprompt
