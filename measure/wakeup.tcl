# ==================================================================================================
# wakeup.tcl  wake-up time from EN to VOUT settled, PG high
# ==================================================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval wakeup {
    variable fail    1000            ;# failing value (R10), reason on stderr
    variable alive   {0.873 0.927}   ;# VOUT alive at the end, V
    variable min_run 30e-3           ;# least run after t0, s
}

# ---- measure -------------------------------------------------------------------------------------
# figures and notes of a file; opts: vdd
proc wakeup::measure {path {opts {}}} {
    variable fail
    variable alive
    variable min_run
    set w [wave::load $path {time vin en vout pg}]
    set xs [wave::col $w time]
    set vin [wave::col $w vin]
    set vout [wave::col $w vout]
    set pgd [wave::logic [wave::col $w pg] $vin]   ;# PG high above VIN/2
    set notes {}

    # vdd: -vdd, else SIGNOFF_VDD, else VIN at the end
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
    set t0 [lindex $rises 0]                                ;# EN's first rise through vdd/2
    set tend [lindex $xs end]
    set final [lindex $vout end]
    set vmax [lindex [wave::minmax $xs $vout $t0 $tend] 1]  ;# vout_max_v: overshoot after t0 (R8)
    lassign $alive lo hi

    # t_ms = 1000: VOUT dead or PG low at the end, run short, or settled already at t0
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
        # 1 % band about the final VOUT; an overshoot that comes back gives the later entry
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
        set t_ms [expr {($entry - $t0) * 1e3}]   ;# t_ms: settled in band with PG high, from t0
    }
    # vout_max_v = 1000 when VOUT is dead at the end: a dead output shows no overshoot
    if {$final < $lo || $final > $hi} {
        lappend notes "failing vout_max_v: the output is not alive at the end\
                       (highest VOUT after EN rises was [wave::fmt $vmax] V)"
        set vmax $fail
    }
    # rows wakeup, wakeup_stretch (R8, R10)
    return [dict create figures [dict create t_ms $t_ms vout_max_v $vmax] notes $notes]
}

# ---- command line --------------------------------------------------------------------------------
# tclsh measure/wakeup.tcl ?FILE? ?-vdd V?   (FILE: time vin en vout pg)
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    wave::main wakeup.tcl {
        set opts [wave::cli_args $argv wakeup {-vdd 1}]
        wakeup::measure [dict get $opts file] $opts
    }
}
