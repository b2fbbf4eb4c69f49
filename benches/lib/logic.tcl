# logic.tcl: the RTL compiled for ngspice's d_cosim (Icarus, ivlng), with the
# presets that this build takes from parameters (AIC, CAP, AIF, GCB, FINE, s,
# pre, psel, the acquisition lengths and the start timing; leeway_regs).

namespace eval logic {}

proc logic::compile {dir presets} {
    set args {}
    dict for {k v} $presets { lappend args -P leeway_logic_cosim.$k=$v }
    set vvp [file join $dir logic.vvp]
    set srcs [lsort [glob [sim::path rtl]/*.sv]]
    if {[catch {exec -ignorestderr iverilog -g2012 -s leeway_logic_cosim {*}$args -o $vvp {*}$srcs} err]} {
        sim::fail "iverilog: $err"
    }
    return $vvp
}

# The REF edge (counted from 0, the first one, at 1 ns) on which the divider
# is released: leeway_seq spends bias_len cycles in BIAS and dco_len in DCO_ON
# after reset, then one in ALIGN; reset is held over edge 0.
proc logic::release_edge {presets} {
    return [expr {1 + [dict get $presets P_BIAS_LEN] + [dict get $presets P_DCO_LEN]}]
}

# The Johnson state m steps after all zeros (8 flops, ÷16): m ones shifted in,
# then m - 8 zeros. Bit i of the returned code is j_i.
proc logic::johnson {m} {
    set m [expr {$m % 16}]
    set s 0
    for {set k 0} {$k < $m} {incr k} {
        set msb [expr {($s >> 7) & 1}]
        set s [expr {(($s << 1) & 0xFF) | ($msb ? 0 : 1)}]
    }
    return $s
}
