# ==================================================================================================
# disturb.tcl  VOUT and PG through supply and output disturbances
# ==================================================================================================

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval disturb {
    variable fail_high  1e6             ;# failing value of a maximum row
    variable fail_low   0.0             ;# failing value of a minimum row
    variable vout_alive {0.873 0.927}   ;# VOUT alive, V
    variable vref_alive {0.45 0.55}     ;# VREF alive, V
    variable vnom       0.9             ;# VOUT nominal, V
    variable pg_band    {0.765 0.99}    ;# VOUT band for PG high, V
    variable settle_tol 0.01            ;# settling band, a fraction of the final VOUT
}

# ---- measure -------------------------------------------------------------------------------------
# time in t1..t2 during which a 0/1 flag holds, s: the trapezoid of the flag
proc disturb::time_true {xs flags t1 t2} {
    set total 0.0
    set xp ""
    foreach x $xs f $flags {
        if {$xp ne "" && $x > $t1 && $xp < $t2} {
            set dt [expr {min($x, $t2) - max($xp, $t1)}]
            set total [expr {$total + 0.5 * ($f + $fp) * $dt}]
        }
        set xp $x
        set fp $f
    }
    return $total
}

# time from t1 until VOUT stays within the band about its value at t2, s; -1 if not settled
# within the window: out of the band in its last tenth, or drifting there by over a tenth of the band
proc disturb::settle_time {xs ys t1 t2} {
    variable settle_tol
    lassign [wave::window $xs $ys $t1 $t2] wx wy
    set final [lindex $wy end]
    set band [expr {$settle_tol * abs($final)}]
    set last $t1
    set xp ""
    foreach x $wx y $wy {
        if {abs($y - $final) > $band} {
            set last $x
        } elseif {$xp ne "" && abs($yp - $final) > $band} {
            # band entry between the two samples
            set edge [expr {$y > $final ? $final + $band : $final - $band}]
            set last [expr {$xp + ($x - $xp) * ($edge - $yp) / double($y - $yp)}]
        }
        set xp $x
        set yp $y
    }
    set tail [expr {$t2 - 0.1 * ($t2 - $t1)}]
    set drift [expr {abs($final - [wave::at $xs $ys $tail])}]
    if {$last > $tail || $drift > 0.1 * $band} {
        return -1
    }
    return [expr {$last - $t1}]
}

# figures and notes of a file; opts: alive and a window for each figure asked for
proc disturb::measure {path {opts {}}} {
    variable fail_high
    variable fail_low
    variable vout_alive
    variable vref_alive
    variable vnom
    variable pg_band
    if {![dict exists $opts alive]} {
        error "give -alive T: the time at which the circuit must be regulating"
    }
    set want {time vin en vout pg vref}
    if {[dict exists $opts iin]} {
        lappend want iin
    }
    if {[dict exists $opts held] || [dict exists $opts vrefdip]} {
        lappend want rdy
    }
    set w    [wave::load $path $want]
    set xs   [wave::col $w time]
    set vin  [wave::col $w vin]
    set vout [wave::col $w vout]
    set vref [wave::col $w vref]
    set pgl  [wave::logic [wave::col $w pg] $vin]
    set enl  [wave::logic [wave::col $w en] $vin]
    set notes {}
    set figs  [dict create]

    # alive: regulating, reference in range and PG high before the disturbance;
    # if not, every figure is failing
    set ta [dict get $opts alive]
    set why {}
    foreach {name ys range} [list VOUT $vout $vout_alive VREF $vref $vref_alive] {
        set v [wave::at $xs $ys $ta]
        lassign $range lo hi
        if {$v < $lo || $v > $hi} {
            lappend why "$name is [wave::fmt $v] V at [wave::fmt $ta] s, outside $lo-$hi V"
        }
    }
    if {[wave::at $xs $pgl $ta] <= 0} {
        lappend why "PG is low at [wave::fmt $ta] s"
    }
    set dead [llength $why]
    if {$dead} {
        lappend notes "failing values: the circuit is not alive: [join $why {; }]"
    }

    # steps: extremes of VOUT
    if {[dict exists $opts steps]} {
        lassign [dict get $opts steps] t1 t2
        lassign [wave::minmax $xs $vout $t1 $t2] lo hi
        dict set figs vout_min_v [expr {$dead ? $fail_low : $lo}]
        dict set figs vout_max_v [expr {$dead ? $fail_high : $hi}]
    }

    # ramps: worst error from 0.9 V, in %
    if {[dict exists $opts ramps]} {
        lassign [dict get $opts ramps] t1 t2
        lassign [wave::minmax $xs $vout $t1 $t2] lo hi
        set err [expr {100.0 * max($vnom - $lo, $hi - $vnom) / $vnom}]
        dict set figs ramp_err_pct [expr {$dead ? $fail_high : $err}]
    }

    # PG falling edges while EN is high
    if {[dict exists $opts pgfalls]} {
        lassign [dict get $opts pgfalls] t1 t2
        set n 0
        foreach t [wave::crossings $xs $pgl 0.0 fall] {
            if {$t >= $t1 && $t <= $t2 && [wave::at $xs $enl $t] > 0} {
                incr n
            }
        }
        dict set figs pg_falls [expr {$dead ? $fail_high : $n}]
    }

    # peak of VOUT after a return or a release
    if {[dict exists $opts peak]} {
        lassign [dict get $opts peak] t1 t2
        lassign [wave::minmax $xs $vout $t1 $t2] lo hi
        dict set figs vout_peak_v [expr {$dead ? $fail_high : $hi}]
    }

    # input current, mean, in uA
    if {[dict exists $opts iin]} {
        lassign [dict get $opts iin] t1 t2
        set iin [wave::col $w iin]
        set mean [wave::mean $xs $iin $t1 $t2]
        dict set figs iin_ua [expr {$dead ? $fail_high : 1e6 * $mean}]
    }

    # PG high while VOUT is outside 0.765-0.99 V, in us
    if {[dict exists $opts pgbad]} {
        lassign [dict get $opts pgbad] t1 t2
        lassign $pg_band lo hi
        set flags [lmap p $pgl v $vout {expr {$p > 0 && ($v < $lo || $v > $hi)}}]
        set bad [time_true $xs $flags $t1 $t2]
        dict set figs pg_bad_us [expr {$dead ? $fail_high : 1e6 * $bad}]
    }

    # settling to 1 % after each event: the longest, in us
    if {[dict exists $opts settle]} {
        set worst 0.0
        foreach span [dict get $opts settle] {
            lassign $span t1 t2
            set ts [settle_time $xs $vout $t1 $t2]
            if {$ts < 0} {
                lappend notes "failing settle_us: VOUT still moving at [wave::fmt $t2] s"
                set worst $fail_high
            } else {
                set worst [expr {max($worst, 1e6 * $ts)}]
            }
        }
        dict set figs settle_us [expr {$dead ? $fail_high : $worst}]
    }

    # VOUT at PG's first falling and first rising edge
    foreach {opt dir fig bad} [list pgfall fall vout_pg_fall_v $fail_high \
                                    pgrise rise vout_pg_rise_v $fail_low] {
        if {![dict exists $opts $opt]} {
            continue
        }
        lassign [dict get $opts $opt] t1 t2
        set ts [lmap t [wave::crossings $xs $pgl 0.0 $dir] {
            expr {$t >= $t1 && $t <= $t2 ? $t : [continue]}
        }]
        if {![llength $ts]} {
            lappend notes "failing $fig: PG has no $dir edge in [wave::fmt $t1] to [wave::fmt $t2] s"
            dict set figs $fig $bad
        } else {
            dict set figs $fig [expr {$dead ? $bad : [wave::at $xs $vout [lindex $ts 0]]}]
        }
    }

    # supply held under the lock-out: RDY's high time, in us, and VOUT's peak
    if {[dict exists $opts held]} {
        lassign [dict get $opts held] t1 t2
        set rdyl  [wave::logic [wave::col $w rdy] $vin]
        set flags [lmap r $rdyl {expr {$r > 0}}]
        set high  [time_true $xs $flags $t1 $t2]
        lassign [wave::minmax $xs $vout $t1 $t2] lo hi
        dict set figs rdy_high_us     [expr {$dead ? $fail_high : 1e6 * $high}]
        dict set figs vout_held_max_v [expr {$dead ? $fail_high : $hi}]
    }

    # VREF's largest excursion, in mV, from its value at t2, after RDY's last rise in t1..t2
    # (from t1 if RDY is high throughout)
    if {[dict exists $opts vrefdip]} {
        lassign [dict get $opts vrefdip] t1 t2
        set rdyl [wave::logic [wave::col $w rdy] $vin]
        set ts [lmap t [wave::crossings $xs $rdyl 0.0 rise] {
            expr {$t >= $t1 && $t <= $t2 ? $t : [continue]}
        }]
        if {[llength $ts]} {
            set from [lindex $ts end]
        } elseif {[wave::at $xs $rdyl $t1] > 0} {
            set from $t1
        } else {
            set from ""
        }
        if {$from eq "" || [wave::at $xs $rdyl $t2] <= 0} {
            lappend notes "failing vref_dip_mv: RDY is not high from [wave::fmt $t1] to\
                           [wave::fmt $t2] s after a rise"
            dict set figs vref_dip_mv $fail_high
        } else {
            set final [wave::at $xs $vref $t2]
            lassign [wave::minmax $xs $vref $from $t2] lo hi
            set dip [expr {1e3 * max($final - $lo, $hi - $final)}]
            dict set figs vref_dip_mv [expr {$dead ? $fail_high : $dip}]
        }
    }

    # VOUT at a time
    if {[dict exists $opts vout]} {
        set v [wave::at $xs $vout [dict get $opts vout]]
        dict set figs vout_end_v [expr {$dead ? $fail_low : $v}]
    }

    if {![dict size $figs]} {
        error "no figure asked for: give -steps, -ramps, -pgfalls, -peak, -iin, -pgbad,\
               -settle, -pgfall, -pgrise, -held, -vrefdip or -vout"
    }
    return [dict create figures $figs notes $notes]
}

# ---- command line --------------------------------------------------------------------------------
# tclsh measure/disturb.tcl ?FILE? -alive T ?-steps T1 T2? ?-ramps T1 T2? ... ?-vout T?   (a window a
# figure; -settle T1 T2 may be given again, one for each event)
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    wave::main disturb.tcl {
        set opts [wave::cli_args $argv disturb {-alive 1 -steps 2 -ramps 2 -pgfalls 2 -peak 2 \
                                                -iin 2 -pgbad 2 -pgfall 2 -pgrise 2 \
                                                -settle 2 -held 2 -vrefdip 2 -vout 1} {-settle}]
        disturb::measure [dict get $opts file] $opts
    }
}
