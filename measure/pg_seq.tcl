# ==================================================================================================
# pg_seq.tcl  power-good sequences (project rows of R7)
# ==================================================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval pg_seq {
    variable min_on_default 5e-3   ;# shortest enable counted by pg_rises_long_min, s
}

# ---- measure -------------------------------------------------------------------------------------
# whether t lies in one of the intervals
proc pg_seq::inside {t intervals} {
    foreach iv $intervals {
        lassign $iv a b
        if {$t >= $a && $t <= $b} {
            return 1
        }
    }
    return 0
}

# figures and notes of a file; opts: min_on, fall_window, hold_window (a list of windows),
# rdy_below
proc pg_seq::measure {path {opts {}}} {
    variable min_on_default
    set want {time vin en vout pg}
    if {[dict exists $opts rdy_below]} {
        lappend want rdy
    }
    set w [wave::load $path $want]
    set xs [wave::col $w time]
    set vin [wave::col $w vin]
    set vout [wave::col $w vout]
    # EN and PG: CMOS at VIN, high above VIN/2, edges interpolated
    set end [wave::logic [wave::col $w en] $vin]
    set pgd [wave::logic [wave::col $w pg] $vin]
    set min_on [expr {[dict exists $opts min_on] ? [dict get $opts min_on] : $min_on_default}]
    if {$min_on < 0} {
        error "-min_on $min_on is negative"
    }
    set windows {}
    if {[dict exists $opts fall_window]} {
        lappend windows [dict get $opts fall_window]
    }
    if {[dict exists $opts hold_window]} {
        lappend windows {*}[dict get $opts hold_window]
    }
    # windows empty or outside the file: a bench error (exit 1)
    foreach win $windows {
        lassign $win t1 t2
        if {!($t2 > $t1)} {
            error "window $t1 $t2 is empty"
        }
        wave::inspan $xs $t1 "window start"
        wave::inspan $xs $t2 "window end"
    }

    set enables [wave::high_intervals $xs $end 0.0]   ;# EN high, open at either end of the file
    set rises {}
    set falls {}
    foreach edge [wave::edges $xs $pgd 0.0] {
        lassign $edge t sense
        if {$sense > 0} {
            lappend rises $t
        } else {
            lappend falls $t
        }
    }
    set figures [dict create]
    set notes {}

    # vout_pg_rise_min_v: lowest VOUT at a PG rise; 0 (failing) if PG never rises
    if {[llength $rises]} {
        set vmin [tcl::mathfunc::min {*}[lmap t $rises {wave::at $xs $vout $t}]]
    } else {
        set vmin 0
        lappend notes "failing vout_pg_rise_min_v: PG never rises"
    }
    dict set figures vout_pg_rise_min_v $vmin

    # pg_rises_max: most rises in one enable, 1000 if EN is never high;
    # pg_rises_long_min: fewest in an enable longer than min_on, 0 if none is
    set most 0
    set fewest ""
    foreach iv $enables {
        lassign $iv a b
        set count 0
        foreach t $rises {
            if {$t >= $a && $t <= $b} {
                incr count
            }
        }
        set most [expr {max($most, $count)}]
        if {$b - $a > $min_on} {
            set fewest [expr {$fewest eq "" ? $count : min($fewest, $count)}]
        }
    }
    if {![llength $enables]} {
        lappend notes "failing pg_rises_max: EN is never high, so there is no enable to count in"
        set most 1000
    }
    if {$fewest eq ""} {
        set fewest 0
        lappend notes "failing pg_rises_long_min: no enable lasts longer than $min_on s"
    }
    dict set figures pg_rises_max $most
    dict set figures pg_rises_long_min $fewest
    set low 0   ;# pg_rises_en_low: rises outside every enable
    foreach t $rises {
        if {![inside $t $enables]} {
            incr low
        }
    }
    dict set figures pg_rises_en_low $low

    # vout_pg_fall_v: VOUT at the first PG fall in the window with EN high, 9 (failing) if none;
    # vout_pg_rerise_v: VOUT at the next PG rise in the window, 0 if none
    if {[dict exists $opts fall_window]} {
        lassign [dict get $opts fall_window] t1 t2
        set fall ""
        foreach t $falls {
            if {$t >= $t1 && $t <= $t2 && [inside $t $enables]} {
                set fall $t
                break
            }
        }
        if {$fall eq ""} {
            lappend notes "failing vout_pg_fall_v: PG does not fall in $t1 to $t2 s while EN is high"
            dict set figures vout_pg_fall_v 9
            dict set figures vout_pg_rerise_v 0
        } else {
            dict set figures vout_pg_fall_v [wave::at $xs $vout $fall]
            set rerise 0
            foreach t $rises {
                if {$t > $fall && $t <= $t2} {
                    set rerise [wave::at $xs $vout $t]
                    break
                }
            }
            if {$rerise == 0} {
                lappend notes "vout_pg_rerise_v: PG does not rise again before $t2 s"
            }
            dict set figures vout_pg_rerise_v $rerise
        }
    }

    # pg_falls_hold: PG falls in all windows; 1000 if PG is low at a window's start (nothing held)
    if {[dict exists $opts hold_window]} {
        set count 0
        set unheld {}
        foreach win [dict get $opts hold_window] {
            lassign $win t1 t2
            if {[wave::at $xs $pgd $t1] <= 0} {
                lappend unheld $t1
            }
            foreach t $falls {
                if {$t >= $t1 && $t <= $t2} {
                    incr count
                }
            }
        }
        if {[llength $unheld]} {
            lappend notes "failing pg_falls_hold: PG is low at the start of the hold window(s)\
                           at [join $unheld {, }] s"
            set count 1000
        }
        dict set figures pg_falls_hold $count
    }

    # rdy_rises_low: RDY's rising edges while VIN is below a level (the lock-out's rising point)
    if {[dict exists $opts rdy_below]} {
        set level [dict get $opts rdy_below]
        set rdyd [wave::logic [wave::col $w rdy] $vin]
        set low 0
        foreach t [wave::crossings $xs $rdyd 0.0 rise] {
            if {[wave::at $xs $vin $t] < $level} {
                incr low
            }
        }
        dict set figures rdy_rises_low $low
    }
    return [dict create figures $figures notes $notes]
}

# ---- command line --------------------------------------------------------------------------------
# tclsh measure/pg_seq.tcl ?FILE? ?-min_on S? ?-fall_window T1 T2? ?-hold_window T1 T2? ...
#   ?-rdy_below V?
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    wave::main pg_seq.tcl {
        set opts [wave::cli_args $argv pg_seq \
                      {-min_on 1 -fall_window 2 -hold_window 2 -rdy_below 1} {-hold_window}]
        pg_seq::measure [dict get $opts file] $opts
    }
}
