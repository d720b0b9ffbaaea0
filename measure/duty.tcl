# ==================================================================================================
# duty.tcl  EN cycling: wake-up, VOUT, PG and input current
# ==================================================================================================
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval duty {
    variable band     0.01      ;# VOUT within 1 % of its value at the end of the on-window
    variable t_end    1e-6      ;# s, the on-window's end, before EN's fall
    variable t_pgoff  50e-6     ;# s, PG's fall allowed after EN's
}

# columns time vin en vout pg isup; opts: vdd
proc duty::measure {path {opts {}}} {
    variable band
    variable t_end
    variable t_pgoff
    set w  [wave::load $path {time vin en vout pg isup}]
    set xs [wave::col $w time]
    set vin [wave::col $w vin]
    if {[dict exists $opts vdd]} {
        set vdd [dict get $opts vdd]
    } elseif {[set vdd [wave::env_number SIGNOFF_VDD]] eq ""} {
        set vdd [lindex $vin end]
    }
    set half  [expr {$vdd / 2.0}]
    set rises [wave::crossings $xs [wave::col $w en] $half rise]
    set falls [wave::crossings $xs [wave::col $w en] $half fall]
    if {![llength $rises]} { error "$path: EN never rises" }
    set vout  [wave::col $w vout]
    set pgl   [wave::logic [wave::col $w pg] $vin]
    set isup  [wave::col $w isup]
    set notes {}
    set wakes {}
    set vends {}
    set pg_bad 0
    set ioff {}
    foreach r $rises {
        set f [lindex [lmap t $falls {expr {$t > $r ? $t : [continue]}}] 0]
        if {$f eq ""} { lappend notes "EN rise at [wave::fmt $r] s has no fall: window dropped"; continue }
        set te [expr {$f - $t_end}]
        set ve [wave::at $xs $vout $te]
        lappend vends $ve
        lassign [wave::window $xs $vout $r $te] wx wv
        lassign [wave::window $xs $pgl $r $te] wx wp
        set t [wave::last_entry $wx [list [list band $wv [expr {$ve * (1 - $band)}] [expr {$ve * (1 + $band)}]] \
                                         [list above $wp 0.0]]]
        if {$t eq ""} {
            lappend notes "on-window at [wave::fmt $r] s: VOUT or PG not settled at its end"
            lappend wakes 1000
            incr pg_bad
        } else {
            lappend wakes [expr {($t - $r) * 1e3}]
        }
        # off-window (to the next rise only): PG low from t_pgoff after EN's fall
        set nr [lindex [lmap t $rises {expr {$t > $f ? $t : [continue]}}] 0]
        set oe [expr {$nr eq "" ? [lindex $xs end] : $nr}]
        if {$nr ne "" && $oe - $f > 2 * $t_pgoff} {
            lassign [wave::minmax $xs $pgl [expr {$f + $t_pgoff}] $oe] lo hi
            if {$hi > 0} {
                lappend notes "off-window at [wave::fmt $f] s: PG high"
                incr pg_bad
            }
            # off current: the off-window's second half
            lappend ioff [wave::mean $xs $isup [expr {0.5 * ($f + $oe)}] $oe]
        }
    }
    if {![llength $wakes]} { error "$path: no complete on-window" }
    # mean input current over whole periods, first rise to last rise (to the end with one rise)
    set t1 [lindex $rises 0]
    set t2 [expr {[llength $rises] > 1 ? [lindex $rises end] : [lindex $xs end]}]
    set figs [dict create \
        cycles         [llength $wakes] \
        wake_ms_min    [tcl::mathfunc::min {*}$wakes] \
        wake_ms_max    [tcl::mathfunc::max {*}$wakes] \
        vout_end_min_v [tcl::mathfunc::min {*}$vends] \
        vout_end_max_v [tcl::mathfunc::max {*}$vends] \
        pg_bad         $pg_bad \
        iin_mean_na    [expr {[wave::mean $xs $isup $t1 $t2] * 1e9}] \
        iin_off_na     [expr {[llength $ioff] ? 1e9 * [tcl::mathfunc::max {*}$ioff] : 1000}]]
    if {![llength $ioff]} { lappend notes "no off-window: iin_off_na = 1000" }
    return [dict create figures $figs notes $notes]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    wave::main duty.tcl {
        set opts [wave::cli_args $argv duty {-vdd 1}]   ;# duty.tcl ?FILE? ?-vdd V?
        duty::measure [dict get $opts file] $opts
    }
}
