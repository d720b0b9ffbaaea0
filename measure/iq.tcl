# iq.tcl -- input current enabled and shut down (rows iq_enabled, iq_shutdown;
# R9, R10).
#
#   tclsh measure/iq.tcl ?FILE? ?-on_window T1 T2? ?-off_window T1 T2? ?-vdd V?
#                        ?-pd_window T1 T2?
#
# FILE (default $SIGNOFF_DIR/iq.txt) holds the columns time iin en vout vref;
# iin is the input current in A, positive into the IP. At least one window is
# needed; either may be given alone. EN is low below vdd/2, vdd being -vdd,
# else $SIGNOFF_VDD, else 1.5 V (the lowest input, so that EN driven to the
# input of any corner reads high).
#
# Figures:
#   on_na       the trapezoidal mean of iin over the on window, in nA.
#   off_na      the mean over the off window, in nA. The off window must lie
#               entirely while EN is low (exit 1 otherwise: a bench error).
#   vout_off_v  VOUT at the end of the off window.
#   vout_pd_max_v  with -pd_window: the highest VOUT in T1..T2, the power-down
#               kick after EN falls (review of the first circuit, C5).
# Failing values (R10), with the reason on stderr: on_na = 1e6 unless VOUT
# stays in 0.873-0.927 V and VREF in 0.45-0.55 V throughout the on window.
# off_na = 1e6 and vout_off_v = 1e6 unless the circuit was alive when EN last
# fell before the off window (VOUT and VREF in those ranges at that moment)
# and, if an on window was given, in it: a dead circuit draws nothing and
# leaves VOUT at 0, which says nothing of its shutdown. vout_pd_max_v = 1e6
# under the same condition, judged when EN last fell before T2.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval iq {
    variable fail 1e6
    variable vout_alive {0.873 0.927}
    variable vref_alive {0.45 0.55}
    variable vdd_default 1.5
}

# Why the circuit was not alive when EN last fell before tlimit: VOUT and VREF out of their
# windows at that fall, or no fall at all (nofall). An empty list: alive.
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

# Measure a file. opts: a dict that may hold on_window {T1 T2}, off_window
# {T1 T2} and vdd. Returns a dict with figures and notes.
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
    set iin [wave::col $w iin]
    set vout [wave::col $w vout]
    set vref [wave::col $w vref]
    if {[dict exists $opts vdd]} {
        set vdd [dict get $opts vdd]
    } elseif {[set vdd [wave::env_number SIGNOFF_VDD]] eq ""} {
        set vdd $vdd_default
    }
    set figures [dict create]
    set notes {}
    set dead 0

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
    }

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
        # The circuit must have been shown alive: by the on window if given,
        # and at the moment EN last fell before the off window.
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
    return [dict create figures $figures notes $notes]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    wave::main iq.tcl {
        set opts [wave::cli_args $argv iq {-on_window 2 -off_window 2 -vdd 1 -pd_window 2}]
        iq::measure [dict get $opts file] $opts
    }
}
