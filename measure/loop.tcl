# loop.tcl -- loop gain, crossover and phase margin (rows ldo_phase_margin,
# bgr_phase_margin; R5, R10).
#
#   tclsh measure/loop.tcl ?FILE? ?-name PREFIX? ?-vec NAME?
#
# FILE (default $SIGNOFF_DIR/loop.txt) holds the columns frequency t t: the
# loop gain T (the return ratio, positive real at DC for negative feedback) as
# real and imaginary parts. -vec names another complex vector than t; -name
# PREFIX prints the figures as PREFIX_dc_db and so on (default: no prefix).
#
# Figures:
#   dc_db   |T| at the first frequency, in dB (-999 where |T| is 0).
#   ugf_hz  the frequency at which |T| crosses 0 dB, interpolated linearly in
#           dB against log frequency.
#   pm_deg  180 + the phase of T at that crossing; the phase is unwrapped from
#           the first point (near 0 deg) and interpolated like the magnitude.
# Failing values (R10), with the reason on stderr: pm_deg = -999 and ugf_hz = 0
# when T is not positive real at the first point (positive feedback or a
# reversed probe), the DC gain is below 30 dB, |T| never crosses 0 dB, or it
# crosses more than once (the count is printed).

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval loop {
    variable min_dc_db 30.0
}

# Magnitude in dB, with a floor for a zero gain.
proc loop::db {re im} {
    set m [expr {hypot($re, $im)}]
    return [expr {$m > 0 ? 20.0 * log10($m) : -999.0}]
}

# Measure a file. opts: a dict that may hold name (a prefix) and vec. Returns a
# dict with figures and notes.
proc loop::measure {path {opts {}}} {
    variable min_dc_db
    set vec [expr {[dict exists $opts vec] ? [dict get $opts vec] : "t"}]
    set prefix [expr {[dict exists $opts name] ? [dict get $opts name] : ""}]
    if {$prefix ne "" && ![string match *_ $prefix]} {
        append prefix _
    }
    set w [wave::load $path [list frequency $vec $vec#im]]
    set fs [wave::col $w frequency]
    set res [wave::col $w $vec]
    set ims [wave::col $w $vec#im]
    if {[lindex $fs 0] <= 0} {
        error "$path: the first frequency is [lindex $fs 0] Hz: a log scale needs f > 0"
    }

    set mags [lmap re $res im $ims {db $re $im}]
    # Unwrap the phase from the first point: each step is taken within +-180.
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

    set dc_db [lindex $mags 0]
    set logf [lmap f $fs {expr {log10($f)}}]
    set cross [wave::crossings $logf $mags 0.0 either]
    set notes {}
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
        set ugf [expr {10.0 ** $u}]
        set pm [expr {180.0 + [wave::at $logf $phases $u]}]
    }
    set figures [dict create ${prefix}dc_db $dc_db ${prefix}ugf_hz $ugf ${prefix}pm_deg $pm]
    return [dict create figures $figures notes $notes]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    wave::main loop.tcl {
        set opts [wave::cli_args $argv loop {-name 1 -vec 1} {} {-name -vec}]
        loop::measure [dict get $opts file] $opts
    }
}
