# ==================================================================================================
# iq.tcl  input current, enabled and shut down
# ==================================================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval iq {
    variable fail        1e6             ;# failing value (R10), reason on stderr
    variable vout_alive  {0.873 0.927}   ;# VOUT alive, V
    variable vref_alive  {0.45 0.55}     ;# VREF alive, V
    variable vdd_default 1.5             ;# lowest input: EN driven to any corner's input reads high
}

# ---- measure -------------------------------------------------------------------------------------
# reasons the circuit was dead at EN's last fall before tlimit, or nofall; empty: alive
proc iq::fall_alive {xs en vdd tlimit vout vref nofall} {
    variable vout_alive
    variable vref_alive
    set falls [lmap t [wave::crossings $xs $en [expr {$vdd / 2.0}] fall] {
        if {$t > $tlimit} break
        set t
    }]
    if {![llength $falls]} {
        return [list $nofall]
    }
    set why {}
    set tf [lindex $falls end]
    foreach {name ys range} [list VOUT $vout $vout_alive VREF $vref $vref_alive] {
        set v [wave::at $xs $ys $tf]
        lassign $range rlo rhi
        if {$v < $rlo || $v > $rhi} {
            lappend why "$name is [wave::fmt $v] V when EN falls at [wave::fmt $tf] s,\
                         outside $rlo-$rhi V"
        }
    }
    return $why
}

# each block's mean supply current over t1..t2, from the columns i_BLOCK, as a dict BLOCK -> A;
# shares that do not add up to the input current mean a supply the bench does not meter: an error
proc iq::shares {w xs t1 t2 total} {
    set out [dict create]
    foreach col [dict get $w names] {
        if {[regexp {^i_(.+)$} $col -> name]} {
            dict set out $name [wave::mean $xs [wave::col $w $col] $t1 $t2]
        }
    }
    if {[dict size $out]} {
        set sum [tcl::mathop::+ {*}[dict values $out]]
        if {abs($sum - $total) > 0.01 * abs($total) + 0.1e-9} {
            error "[dict get $w file]: the blocks' currents add up to [wave::fmt [expr {$sum * 1e9}]]\
                   nA, the input current is [wave::fmt [expr {$total * 1e9}]] nA"
        }
    }
    return $out
}

# figures and notes of a file; opts: on_window, off_window, pd_window, vdd
proc iq::measure {path {opts {}}} {
    variable fail
    variable vout_alive
    variable vref_alive
    variable vdd_default
    if {![dict exists $opts on_window] && ![dict exists $opts off_window]
        && ![dict exists $opts pd_window]} {
        error "give -on_window T1 T2, -off_window T1 T2, -pd_window T1 T2 or several"
    }
    set w [wave::load $path {time iin en vout vref}]
    set xs [wave::col $w time]
    set iin [wave::col $w iin]   ;# A, positive into the IP
    set vout [wave::col $w vout]
    set vref [wave::col $w vref]
    # vdd: -vdd, else SIGNOFF_VDD, else 1.5 V; EN low below vdd/2
    if {[dict exists $opts vdd]} {
        set vdd [dict get $opts vdd]
    } elseif {[set vdd [wave::env_number SIGNOFF_VDD]] eq ""} {
        set vdd $vdd_default
    }
    set figures [dict create]
    set notes {}
    set dead 0

    # on_na: mean iin over the window, nA; 1e6 unless VOUT and VREF stay alive throughout
    if {[dict exists $opts on_window]} {
        lassign [dict get $opts on_window] t1 t2
        set mean [wave::mean $xs $iin $t1 $t2]
        set why {}
        foreach {name ys range} [list VOUT $vout $vout_alive VREF $vref $vref_alive] {
            lassign [wave::minmax $xs $ys $t1 $t2] lo hi
            lassign $range rlo rhi
            if {$lo < $rlo || $hi > $rhi} {
                lappend why "$name spans [wave::fmt $lo] to [wave::fmt $hi] V, outside $rlo-$rhi V"
            }
        }
        if {[llength $why]} {
            set dead 1
            lappend notes "failing on_na: the circuit is not alive in [wave::fmt $t1] to\
                           [wave::fmt $t2] s:\
                           [join $why {; }] (mean current [wave::fmt [expr {$mean * 1e9}]] nA)"
            dict set figures on_na $fail
        } else {
            dict set figures on_na [expr {$mean * 1e9}]
        }
        dict for {name share} [shares $w $xs $t1 $t2 $mean] {
            dict set figures on_${name}_na [expr {$dead ? $fail : $share * 1e9}]
        }
    }

    # off_na: mean iin, nA; vout_off_v: VOUT at the end; EN high in the window: exit 1
    if {[dict exists $opts off_window]} {
        lassign [dict get $opts off_window] t1 t2
        set mean [wave::mean $xs $iin $t1 $t2]
        set en [wave::col $w en]
        lassign [wave::minmax $xs $en $t1 $t2] lo hi
        if {$hi >= $vdd / 2.0} {
            error "$path: EN reaches [wave::fmt $hi] V, above [wave::fmt [expr {$vdd / 2.0}]] V,\
                   in the off window [wave::fmt $t1] to [wave::fmt $t2] s: the window must lie\
                   where EN is low"
        }
        # 1e6 unless alive in the on window, if given, and at EN's last fall before this one:
        # a dead circuit draws nothing and leaves VOUT at 0, which says nothing of its shutdown
        set why {}
        if {$dead} {
            lappend why "the on window shows no live circuit"
        }
        lappend why {*}[fall_alive $xs $en $vdd $t1 $vout $vref \
                            "EN never falls before the off window, so no live circuit is shown"]
        if {[llength $why]} {
            lappend notes "failing off_na and vout_off_v: [join $why {; }] (mean current\
                           [wave::fmt [expr {$mean * 1e9}]] nA, VOUT at the end\
                           [wave::fmt [wave::at $xs $vout $t2]] V)"
            dict set figures off_na $fail
            dict set figures vout_off_v $fail
        } else {
            if {$mean < 0} {
                lappend notes "off_na is negative: check the sign of iin (positive into the IP)"
            }
            dict set figures off_na [expr {$mean * 1e9}]
            dict set figures vout_off_v [wave::at $xs $vout $t2]
        }
    }

    # vout_pd_max_v: highest VOUT in the window, the power-down kick (review of the first
    # circuit, C5); 1e6 unless alive as for off_na, at EN's last fall before the window's end
    if {[dict exists $opts pd_window]} {
        lassign [dict get $opts pd_window] t1 t2
        set en [wave::col $w en]
        set why {}
        if {$dead} {
            lappend why "the on window shows no live circuit"
        }
        lappend why {*}[fall_alive $xs $en $vdd $t2 $vout $vref \
                            "EN never falls before [wave::fmt $t2] s"]
        lassign [wave::minmax $xs $vout $t1 $t2] lo hi
        if {[llength $why]} {
            lappend notes "failing vout_pd_max_v: [join $why {; }] (highest VOUT [wave::fmt $hi] V)"
            dict set figures vout_pd_max_v $fail
        } else {
            dict set figures vout_pd_max_v $hi
        }
    }
    # rows iq_enabled, iq_shutdown (R9, R10)
    return [dict create figures $figures notes $notes]
}

# ---- command line --------------------------------------------------------------------------------
# tclsh measure/iq.tcl ?FILE? ?-on_window T1 T2? ?-off_window T1 T2? ?-pd_window T1 T2? ?-vdd V?
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    wave::main iq.tcl {
        set opts [wave::cli_args $argv iq {-on_window 2 -off_window 2 -vdd 1 -pd_window 2}]
        iq::measure [dict get $opts file] $opts
    }
}
