# ==================================================================================================
# startup.tcl  reference start-up on an input ramp
# ==================================================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval startup {
    variable fail       1000            ;# failing value (R10), reason on stderr
    variable vout_alive {0.873 0.927}   ;# VOUT alive at the end, V
    variable vref_alive {0.45 0.55}     ;# VREF alive at t_read, V
    variable after_ramp 5e-3            ;# t_read after SIGNOFF_RAMP, s (row bgr_startup)
}

# ---- measure -------------------------------------------------------------------------------------
# figures and notes of a file; opts: t_read
proc startup::measure {path {opts {}}} {
    variable fail
    variable vout_alive
    variable vref_alive
    variable after_ramp
    # t_read: -t_read, else SIGNOFF_RAMP + 5 ms; neither, or beyond the file: exit 1
    if {[dict exists $opts t_read]} {
        set t_read [dict get $opts t_read]
    } elseif {[set ramp [wave::env_number SIGNOFF_RAMP]] ne ""} {
        set t_read [expr {$ramp + $after_ramp}]
    } else {
        error "give -t_read S (or set SIGNOFF_RAMP)"
    }
    set w [wave::load $path {time vin vref vout}]
    set xs [wave::col $w time]
    set vref [wave::col $w vref]
    set vout [wave::col $w vout]
    if {[catch {wave::inspan $xs $t_read "t_read"} err]} {
        error "$path: $err"
    }
    set vref_v [wave::at $xs $vref $t_read]            ;# vref_v: VREF at t_read
    set vref_max [lindex [wave::minmax $xs $vref] 1]   ;# vref_max_v: over the file
    set vout_max [lindex [wave::minmax $xs $vout] 1]   ;# vout_max_v: over the file (R8)
    set notes {}
    # both maxima = 1000 when VREF is dead at t_read (no overshoot); vref_v is judged by its row
    lassign $vref_alive lo hi
    if {$vref_v < $lo || $vref_v > $hi} {
        lappend notes "failing vref_max_v and vout_max_v: VREF is [wave::fmt $vref_v] V at [wave::fmt $t_read] s,\
                       outside $lo-$hi V (highest VREF [wave::fmt $vref_max] V, VOUT [wave::fmt $vout_max] V)"
        set vref_max $fail
        set vout_max $fail
    } else {
        # vout_max_v = 1000 when VOUT is dead at the end
        lassign $vout_alive lo hi
        set final [lindex $vout end]
        if {$final < $lo || $final > $hi} {
            lappend notes "failing vout_max_v: VOUT ends at [wave::fmt $final] V, outside $lo-$hi V\
                           (highest VOUT [wave::fmt $vout_max] V)"
            set vout_max $fail
        }
    }
    set figures [dict create vref_v $vref_v vref_max_v $vref_max vout_max_v $vout_max]
    return [dict create figures $figures notes $notes]
}

# ---- command line --------------------------------------------------------------------------------
# tclsh measure/startup.tcl ?FILE? ?-t_read S?   (FILE: time vin vref vout)
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    wave::main startup.tcl {
        set opts [wave::cli_args $argv startup {-t_read 1}]
        startup::measure [dict get $opts file] $opts
    }
}
