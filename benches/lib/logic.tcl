# logic.tcl: the RTL compiled for ngspice's d_cosim (Icarus, ivlng), and the
# logic's timing as the decks see it

namespace eval logic {}

# The RTL sources, in a fixed order.
proc logic::sources {} {
    return [lsort [glob [sim::path rtl]/*.sv]]
}

# Compile leeway_logic_cosim with the presets given as its parameters (P_...).
# Presets without P_CTRL get P_CTRL = 0, the logic without search, tuning,
# tracking or dither, so that a bench written for preset codes keeps running
# the start it was written for.
proc logic::compile {dir presets} {
    if {![dict exists $presets P_CTRL]} { dict set presets P_CTRL "4'b0000" }
    set args {}
    dict for {k v} $presets { lappend args -P leeway_logic_cosim.$k=$v }
    set vvp [file join $dir logic.vvp]
    set log [file join $dir logic.iverilog.log]
    if {[catch {exec iverilog -g2012 -s leeway_logic_cosim {*}$args -o $vvp {*}[logic::sources] 2> $log} err]} {
        sim::fail "iverilog failed: $err (log $log)"
    }
    return $vvp
}

# The REF edge (counted from 0, the first one, at 1 ns) on which the divider
# is released for a start from preset codes (no search): leeway_seq spends
# bias_len cycles in BIAS and dco_len in DCO_ON after reset, then one in
# ALIGN; reset is held over edge 0.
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

# The logic's clock-to-output delay into the deck, s: the `delay` of the
# d_cosim .model. A sg13g2_dfrbpq_1 clock-to-Q (0.22 ns) into a sg13g2_buf_4
# driving the heaviest code line, cap4, about 0.25 pF (0.27 ns), rising edge,
# typical Liberty at 1.20 V and 25 C; doc/logic.md has the lookup.
proc logic::out_delay {} {
    return 0.49e-9
}
