# bias.tcl: block bench of leeway_bias at one corner.
#
# Run alone:  CORNER=tt tclsh benches/bias.tcl   (also slow, fast)
# Decks (benches/bias/):
#   dc.cir       operating point: each output into a diode-connected
#                sg13_lv_nmos w=2u l=0.5u; supply power; each port held at
#                0.4 V and at 0.8 V (output resistance)
#   powerup.cir  vdd ramped 0 -> vdd in 100 ns, all nodes from 0 V; each output
#                at 1 us against its final value (mean over 2.9-3.0 us)
#   kick.cir     start from the zero-current state held at full vdd, with
#                1 MOhm leaks that make that state stable without start-up
# Prints (name = number): bias.ib_<port>_ua, bias.power_mw,
#   bias.rout_<port>_kohm, bias.settle_err_pct (worst output at 1 us),
#   bias.settle_ns (worst time to stay within 1 %), bias.kick_err_pct.
# Checks (non-zero exit on a miss): power <= 0.4 mW at tt; every output within
#   1 % of final at 1 us after power-up and after the held-zero start; every
#   output current 35..65 uA (a consumer mirror's working range).

source [file join [file dirname [info script]] lib sim.tcl]

set dir    [sim::rundir bias]
set header [sim::header $dir]
set cells  [sim::netlist $dir leeway_bias]
set vdd    [sim::vdd]
set corner [sim::corner]
set ports  {dco ai div buf}

proc deck {name} {
    global header cells vdd
    set f [open [sim::path benches/bias/$name]]
    set t [read $f]
    close $f
    return [string map [list @HEADER@ $header @NETLIST@ $cells @VDD@ $vdd] $t]
}

set failures {}

# ---- (1) operating point, power, output resistance
set out [sim::run $dir dc.cir [deck dc.cir]]
foreach p $ports {
    set ib($p) [sim::value $out ib_${p}_ua "($dir/dc.log)"]
    sim::figure bias.ib_${p}_ua $ib($p)
}
foreach p $ports {
    set i04 [sim::value $out i04_${p}_ua "($dir/dc.log)"]
    set i08 [sim::value $out i08_${p}_ua "($dir/dc.log)"]
    sim::figure bias.i04_${p}_ua $i04
    sim::figure bias.i08_${p}_ua $i08
    if {$i04 - $i08 <= 0} {
        lappend failures "output $p: current does not fall from 0.4 V to 0.8 V ($i04, $i08 uA)"
        continue
    }
    # rout = dV / dI over 0.4 .. 0.8 V, in kOhm (uA -> kOhm: 0.4 V / (dI uA) * 1e3)
    sim::figure bias.rout_${p}_kohm [expr {0.4 / ($i04 - $i08) * 1e3}]
}
set pw [sim::value $out power_mw "($dir/dc.log)"]
sim::figure bias.power_mw $pw
sim::figure bias.vport_dco_v [sim::value $out vport_dco "($dir/dc.log)"]
foreach p $ports {
    if {$ib($p) < 35 || $ib($p) > 65} { lappend failures "ib_$p = $ib($p) uA, outside 35..65 uA" }
}
if {$corner eq "tt" && $pw > 0.4} { lappend failures "power $pw mW > 0.4 mW at typical" }

# ---- (2) power-up: 3 us at <= 2 ns steps (about 1600 points; limit 4000)
set out [sim::run $dir powerup.cir [deck powerup.cir] 4000]
set worst 0
set tset 0
foreach p $ports {
    set e  [sim::value $out err1us_pct_$p "($dir/powerup.log)"]
    set ts [sim::value $out tsettle_ns_$p "($dir/powerup.log)"]
    set fi [sim::value $out ifinal_ua_$p "($dir/powerup.log)"]
    if {abs($fi - $ib($p)) > 0.01 * $ib($p)} {
        lappend failures "output $p: transient final $fi uA differs from the operating point $ib($p) uA"
    }
    if {$e > $worst} { set worst $e }
    if {$ts > $tset} { set tset $ts }
}
sim::figure bias.settle_err_pct $worst
sim::figure bias.settle_ns $tset
if {$worst > 1.0} { lappend failures "power-up: an output is $worst % from final at 1 us" }

# ---- (3) start from the held zero-current state: 2 us (limit 3000 points)
set out [sim::run $dir kick.cir [deck kick.cir] 3000]
set worst 0
foreach p $ports {
    set e [sim::value $out kick_err1us_pct_$p "($dir/kick.log)"]
    set fi [sim::value $out kick_ifinal_ua_$p "($dir/kick.log)"]
    if {$e > $worst} { set worst $e }
    # the leaks shift the final current by a few %; a stuck block gives ~0
    if {$fi < 0.8 * $ib($p)} { lappend failures "zero-state start: output $p ends at $fi uA (operating point $ib($p) uA)" }
}
sim::figure bias.kick_err_pct $worst
if {$worst > 1.0} { lappend failures "zero-state start: an output is $worst % from final at 1 us" }

if {[llength $failures]} {
    foreach f $failures { puts stderr "CHECK FAILED: $f" }
    sim::fail "leeway_bias at $corner: [llength $failures] check(s) failed (run folder $dir)"
}
puts "bias bench at $corner: all checks passed (run folder $dir)"
