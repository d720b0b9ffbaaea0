# spread.tcl -- reference spread over temperature (rows vref_spread,
# vref_spread_stretch; R6, R10).
#
#   tclsh measure/spread.tcl ?FILE?
#   tclsh measure/spread.tcl ?FILE? -kick     (row kick_vref_shift; R1)
#
# FILE (default $SIGNOFF_DIR/spread.txt) holds the columns temp vref vref_raw,
# one row per temperature in C: vref with the kit's res_xhigh_po temperature
# coefficient restored, vref_raw without it. At least 5 distinct temperatures
# reaching 0 and 70 C are required, else the bench is wrong (exit 1).
#
# Figures:
#   spread_mv      max - min of vref, in mV.
#   spread_raw_mv  max - min of vref_raw, in mV.
#   vref_mean_v    the mean of vref over the rows.
# Failing values (R10), with the reason on stderr: spread_mv = 1000 when any
# vref lies outside 0.45-0.55 V (a dead or stuck reference has no spread to
# speak of); spread_raw_mv = 1000 likewise for vref_raw.
#
# With -kick, FILE (default $SIGNOFF_DIR/kick.txt) holds temp vref vref_nokick: vref with the
# kick device and with an ideal switch in its place. Same temperature rule. Figure:
#   kick_shift_mv  max |vref - vref_nokick| over the rows, in mV; 1000 when any value of either
#                  column lies outside 0.45-0.55 V.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval spread {
    variable fail 1000
    variable alive {0.45 0.55}
    variable min_temps 5
    variable span {0.0 70.0}
}

# Error unless the temperatures reach across the span at min_temps or more points.
proc spread::check_temps {path temps} {
    variable min_temps
    variable span
    set distinct [lsort -real -unique $temps]
    lassign $span tlo thi
    if {[llength $distinct] < $min_temps} {
        error "$path: [llength $distinct] temperatures, at least $min_temps are needed"
    }
    if {[lindex $distinct 0] > $tlo + 1e-6 || [lindex $distinct end] < $thi - 1e-6} {
        error "$path: temperatures [lindex $distinct 0] to [lindex $distinct end] C do not\
               cover $tlo to $thi C"
    }
}

# Measure a file. Returns a dict with figures and notes.
proc spread::measure {path {opts {}}} {
    variable fail
    variable alive
    if {[dict exists $opts kick]} {
        return [kick $path]
    }
    set w [wave::load $path {temp vref vref_raw}]
    set temps [wave::col $w temp]
    check_temps $path $temps
    set figures [dict create]
    set notes {}
    lassign $alive lo hi
    foreach {col name} {vref spread_mv vref_raw spread_raw_mv} {
        set vs [wave::col $w $col]
        lassign [wave::minmax $temps $vs] vmin vmax
        set out {}
        foreach t $temps v $vs {
            if {$v < $lo || $v > $hi} {
                lappend out "[wave::fmt $v] V at [wave::fmt $t] C"
            }
        }
        if {[llength $out]} {
            lappend notes "failing $name: $col outside $lo-$hi V: [join $out {, }]"
            dict set figures $name $fail
        } else {
            dict set figures $name [expr {($vmax - $vmin) * 1e3}]
        }
    }
    set sum 0.0
    foreach v [wave::col $w vref] {
        set sum [expr {$sum + $v}]
    }
    dict set figures vref_mean_v [expr {$sum / [llength $temps]}]
    return [dict create figures $figures notes $notes]
}

# The kick device's share of VREF: with it against an ideal switch in its place.
proc spread::kick {path} {
    variable fail
    variable alive
    set w [wave::load $path {temp vref vref_nokick}]
    set temps [wave::col $w temp]
    check_temps $path $temps
    lassign $alive lo hi
    set out {}
    set worst 0.0
    foreach t $temps a [wave::col $w vref] b [wave::col $w vref_nokick] {
        foreach v [list $a $b] {
            if {$v < $lo || $v > $hi} { lappend out "[wave::fmt $v] V at [wave::fmt $t] C" }
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    if {[llength $out]} {
        return [dict create figures [dict create kick_shift_mv $fail] \
            notes [list "failing kick_shift_mv: vref outside $lo-$hi V: [join $out {, }]"]]
    }
    return [dict create figures [dict create kick_shift_mv [expr {$worst * 1e3}]] notes {}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    wave::main spread.tcl {
        set name [expr {"-kick" in $argv ? "kick" : "spread"}]
        set opts [wave::cli_args $argv $name {-kick 0}]
        spread::measure [dict get $opts file] $opts
    }
}
