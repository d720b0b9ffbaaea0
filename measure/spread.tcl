# ==================================================================================================
# spread.tcl  reference spread over temperature, and the kick's shift
# ==================================================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval spread {
    variable fail      1000          ;# failing value (R10), reason on stderr
    variable alive     {0.45 0.55}   ;# VREF alive, V
    variable min_temps 5             ;# least distinct temperatures
    variable span      {0.0 70.0}    ;# temperatures to reach, C
}

# ---- measure -------------------------------------------------------------------------------------
# temperatures too few or short of the span: a bench error (exit 1)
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

# figures and notes of a file; opts: kick
proc spread::measure {path {opts {}}} {
    variable fail
    variable alive
    if {[dict exists $opts kick]} {
        return [kick $path]
    }
    # vref: the kit's res_xhigh_po temperature coefficient restored; vref_raw: without it
    set w [wave::load $path {temp vref vref_raw}]
    set temps [wave::col $w temp]
    check_temps $path $temps
    set figures [dict create]
    set notes {}
    lassign $alive lo hi
    # spread_mv, spread_raw_mv: max - min; 1000 when any value is dead (a stuck one has no spread)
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
    # vref_mean_v: mean over the rows
    set sum 0.0
    foreach v [wave::col $w vref] {
        set sum [expr {$sum + $v}]
    }
    dict set figures vref_mean_v [expr {$sum / [llength $temps]}]
    return [dict create figures $figures notes $notes]
}

# kick_shift_mv: max |vref - vref_nokick|, kick device against an ideal switch (R1); 1000 if dead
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

# ---- command line --------------------------------------------------------------------------------
# tclsh measure/spread.tcl ?FILE? ?-kick?   (FILE: spread.txt, with -kick kick.txt)
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    wave::main spread.tcl {
        set name [expr {"-kick" in $argv ? "kick" : "spread"}]
        set opts [wave::cli_args $argv $name {-kick 0}]
        spread::measure [dict get $opts file] $opts
    }
}
