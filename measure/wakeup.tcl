# wakeup.tcl -- wake-up time of stavreg (rows wakeup, wakeup_stretch; R8, R10).
#
#   tclsh measure/wakeup.tcl ?FILE? ?-vdd V?
#
# FILE (default $SIGNOFF_DIR/wakeup.txt) holds the columns time vin en vout pg.
# t0 is EN's first rising crossing of vdd/2; vdd is -vdd, else $SIGNOFF_VDD,
# else the vin column's last value. The final value is VOUT at the last sample
# and the band is final +-1 %. PG is high where it is above half of the vin
# column at that sample.
#
# Figures:
#   t_ms        the last moment from which VOUT stays in the band and PG stays
#               high to the end of the file, less t0, in ms: the later of VOUT's
#               last entry into the band and PG's last rise. An overshoot that
#               leaves the band and comes back gives the later entry.
#   vout_max_v  the highest VOUT after t0 (overshoot, R8).
# Failing values (R10), with the reason on stderr: t_ms = 1000 when the final
# VOUT is outside 0.873-0.927 V, PG is low at the end, the file lasts less than
# 30 ms after t0, EN never rises, or VOUT and PG are already settled at t0 (the
# run did not start from off); vout_max_v = 1000 when EN never rises or the
# final VOUT is outside 0.873-0.927 V (a dead output shows no overshoot).

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval wakeup {
    variable fail 1000
    variable alive {0.873 0.927}
    variable min_run 30e-3
}

# Measure a file. opts: a dict that may hold vdd. Returns a dict with figures
# (name -> value, in print order) and notes (the reasons of failing values).
proc wakeup::measure {path {opts {}}} {
    variable fail
    variable alive
    variable min_run
    set w [wave::load $path {time vin en vout pg}]
    set xs [wave::col $w time]
    set vin [wave::col $w vin]
    set vout [wave::col $w vout]
    set pgd [wave::logic [wave::col $w pg] $vin]
    set notes {}

    if {[dict exists $opts vdd]} {
        set vdd [dict get $opts vdd]
    } elseif {[set vdd [wave::env_number SIGNOFF_VDD]] eq ""} {
        set vdd [lindex $vin end]
    }
    set rises [wave::crossings $xs [wave::col $w en] [expr {$vdd / 2.0}] rise]
    if {![llength $rises]} {
        lappend notes "failing t_ms and vout_max_v: EN never rises through [expr {$vdd / 2.0}] V"
        return [dict create figures [dict create t_ms $fail vout_max_v $fail] notes $notes]
    }
    set t0 [lindex $rises 0]
    set tend [lindex $xs end]
    set final [lindex $vout end]
    set vmax [lindex [wave::minmax $xs $vout $t0 $tend] 1]
    lassign $alive lo hi

    set why {}
    if {$final < $lo || $final > $hi} {
        lappend why "the final VOUT [wave::fmt $final] V is outside $lo-$hi V (not alive)"
    }
    if {[lindex $pgd end] <= 0} {
        lappend why "PG is low at the end of the file"
    }
    if {$tend - $t0 < $min_run * (1 - 1e-9)} {
        lappend why "the file lasts [wave::fmt [expr {($tend - $t0) * 1e3}]] ms after EN rises,\
                     less than [expr {$min_run * 1e3}] ms"
    }
    if {![llength $why]} {
        set band [list band $vout [expr {0.99 * $final}] [expr {1.01 * $final}]]
        set entry [wave::last_entry $xs [list $band [list above $pgd 0.0]]]
        if {$entry eq ""} {
            lappend why "VOUT and PG do not settle"
        } elseif {$entry <= $t0} {
            lappend why "VOUT is in its band with PG high already when EN rises at [wave::fmt $t0] s:\
                         the run did not start from off"
        }
    }
    if {[llength $why]} {
        lappend notes "failing t_ms: [join $why {; }]"
        set t_ms $fail
    } else {
        set t_ms [expr {($entry - $t0) * 1e3}]
    }
    if {$final < $lo || $final > $hi} {
        lappend notes "failing vout_max_v: the output is not alive at the end\
                       (highest VOUT after EN rises was [wave::fmt $vmax] V)"
        set vmax $fail
    }
    return [dict create figures [dict create t_ms $t_ms vout_max_v $vmax] notes $notes]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    wave::main wakeup.tcl {
        set opts [wave::cli_args $argv wakeup {-vdd 1}]
        wakeup::measure [dict get $opts file] $opts
    }
}
