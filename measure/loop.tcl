# ==================================================================================================
# loop.tcl  loop gain, crossover and phase margin
# ==================================================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval loop {
    variable min_dc_db 30.0   ;# least DC loop gain, dB
}

# ---- measure -------------------------------------------------------------------------------------
# |T| in dB; -999 for a zero gain
proc loop::db {re im} {
    set m [expr {hypot($re, $im)}]
    return [expr {$m > 0 ? 20.0 * log10($m) : -999.0}]
}

# figures and notes of a file; opts: name (a prefix), vec
proc loop::measure {path {opts {}}} {
    variable min_dc_db
    set vec [expr {[dict exists $opts vec] ? [dict get $opts vec] : "t"}]
    set prefix [expr {[dict exists $opts name] ? [dict get $opts name] : ""}]
    if {$prefix ne "" && ![string match *_ $prefix]} {
        append prefix _
    }
    # T: the return ratio, positive real at DC for negative feedback; re, im
    set w [wave::load $path [list frequency $vec $vec#im]]
    set fs [wave::col $w frequency]
    set res [wave::col $w $vec]
    set ims [wave::col $w $vec#im]
    if {[lindex $fs 0] <= 0} {
        error "$path: the first frequency is [lindex $fs 0] Hz: a log scale needs f > 0"
    }

    set mags [lmap re $res im $ims {db $re $im}]
    # phase unwrapped from the first point: each step taken within +-180
    set prev [expr {atan2([lindex $ims 0], [lindex $res 0]) * 180.0 / acos(-1)}]
    set phase $prev
    set phases [list $phase]
    foreach re [lrange $res 1 end] im [lrange $ims 1 end] {
        set raw [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        set step [expr {$raw - $prev}]
        set step [expr {$step - 360.0 * round($step / 360.0)}]
        set phase [expr {$phase + $step}]
        lappend phases $phase
        set prev $raw
    }

    set dc_db [lindex $mags 0]                                 ;# dc_db: |T| at the first point
    set logf [lmap f $fs {expr {log10($f)}}]
    set cross [wave::crossings $logf $mags 0.0 either]         ;# linear in dB against log f
    set notes {}
    # pm_deg = -999, ugf_hz = 0: T not positive real at first, DC gain low, no or several crossings
    set why {}
    if {[lindex $res 0] <= 0} {
        lappend why "T is not positive real at the first point ([wave::fmt [lindex $res 0]] [wave::fmt [lindex $ims 0]]j):\
                     positive feedback or a reversed probe"
    }
    if {$dc_db < $min_dc_db} {
        lappend why "the DC gain [format %.2f $dc_db] dB is below $min_dc_db dB"
    }
    if {[llength $cross] == 0} {
        lappend why "|T| never crosses 0 dB between [wave::fmt [lindex $fs 0]] and [wave::fmt [lindex $fs end]] Hz"
    } elseif {[llength $cross] > 1} {
        set at [lmap u $cross {format %.4g [expr {10.0 ** $u}]}]
        lappend why "|T| crosses 0 dB [llength $cross] times (at [join $at {, }] Hz)"
    }
    if {[llength $why]} {
        lappend notes "failing pm_deg and ugf_hz: [join $why {; }]"
        set ugf 0
        set pm -999
    } else {
        set u [lindex $cross 0]
        set ugf [expr {10.0 ** $u}]                            ;# ugf_hz: the 0 dB crossing
        set pm [expr {180.0 + [wave::at $logf $phases $u]}]    ;# pm_deg: 180 + phase there
    }
    # rows ldo_phase_margin, bgr_phase_margin (R5, R10)
    set figures [dict create ${prefix}dc_db $dc_db ${prefix}ugf_hz $ugf ${prefix}pm_deg $pm]
    return [dict create figures $figures notes $notes]
}

# ---- command line --------------------------------------------------------------------------------
# tclsh measure/loop.tcl ?FILE? ?-name PREFIX? ?-vec NAME?   (FILE: frequency t t)
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    wave::main loop.tcl {
        set opts [wave::cli_args $argv loop {-name 1 -vec 1} {} {-name -vec}]
        loop::measure [dict get $opts file] $opts
    }
}
