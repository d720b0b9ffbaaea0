# ==================================================================================================
# make_cases.tcl  known-answer waveform files of measure.test
# ==================================================================================================

# tclsh tests/cases/make_cases.tcl ?OUTDIR?   (default: this folder)
set outdir [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
file mkdir $outdir

# ---- writing -------------------------------------------------------------------------------------
# the form of ngspice's wrdata with wr_singlescale and wr_vecnames: a line of names,
# then a line of "% .8e " fields a sample
proc header {names} {
    return " [join [lmap n $names {format %-15s $n}] { }]"
}

proc row {values} {
    return [join [lmap v $values {format "% .8e " $v}] ""]
}

# a file from names and rows
proc write {name names rows} {
    set fh [open [file join $::outdir $name] w]
    fconfigure $fh -translation lf
    puts $fh [header $names]
    foreach r $rows {
        puts $fh [row $r]
    }
    close $fh
}

# raw text, for the garbled files
proc write_text {name text} {
    set fh [open [file join $::outdir $name] w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
}

# ---- time grids and waveforms --------------------------------------------------------------------
# a number as printed (9 significant digits), back as a double
proc printed {t} {
    return [scan [format %.8e $t] %g]
}

# sorted union of lists of times, as printed (rounded before any value is computed), no repeats
proc grid {args} {
    return [lsort -real -unique [lmap t [concat {*}$args] {printed $t}]]
}

# times from a to b (inclusive) every step
proc range {a b step} {
    set n [expr {int(round(($b - $a) / $step))}]
    set out {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend out [expr {$a + $i * $step}]
    }
    return $out
}

# piecewise-linear value at t of the corner list t0 v0 t1 v1 ...; constant beyond the ends
proc pwl {corners t} {
    set tp [lindex $corners 0]
    set vp [lindex $corners 1]
    if {$t <= $tp} {
        return $vp
    }
    foreach {tc vc} [lrange $corners 2 end] {
        if {$t <= $tc} {
            return [expr {$vp + ($t - $tp) * ($vc - $vp) / ($tc - $tp)}]
        }
        set tp $tc
        set vp $vc
    }
    return $vp
}

# corner times of a pwl list
proc corners {corners} {
    set out {}
    foreach {t v} $corners {
        lappend out $t
    }
    return $out
}

# a pwl list's times from ms to s
proc ms {corners} {
    set out {}
    foreach {t v} $corners {
        lappend out [expr {$t * 1e-3}] $v
    }
    return $out
}

# rows of a transient: at each time, each column's command prefix called with the time
proc sample {times cols} {
    return [lmap t $times {
        set r [list $t]
        foreach c $cols {
            lappend r [{*}$c $t]
        }
        set r
    }]
}

proc const {v t} {
    return $v
}

# ---- wakeup: time vin en vout pg -----------------------------------------------------------------
# PG edges: 10 ns ramps from 0 to 1.8 V

set ten  1e-3         ;# EN rises to 1.8 V in 10 ns (t0 = 1.000005 ms)
set ts   1.00001e-3   ;# VOUT starts
set tend 32e-3        ;# end of the files

proc en_step {t} {
    return [pwl [list 0 0 $::ten 0 [expr {$::ten + 1e-8}] 1.8] $t]
}

# 0.9 V (1 - exp(-(t - ts)/0.5 ms))
proc v_settle {t} {
    return [expr {$t <= $::ts ? 0.0 : 0.9 * (1 - exp(-($t - $::ts) / 0.5e-3))}]
}

# ramp to 0.95 V in 1 ms, then 0.9 + 0.05 exp(-(t - ts - 1 ms)/1 ms)
proc v_overshoot {t} {
    set x [expr {$t - $::ts}]
    if {$x <= 0} {
        return 0.0
    } elseif {$x <= 1e-3} {
        return [expr {0.95 * $x / 1e-3}]
    }
    return [expr {0.9 + 0.05 * exp(-($x - 1e-3) / 1e-3)}]
}

# ramp to 0.95 V in 1 ms, then stay
proc v_stuck_high {t} {
    set x [expr {$t - $::ts}]
    return [expr {$x <= 0 ? 0.0 : min(0.95, 0.95 * $x / 1e-3)}]
}

# ramp to 0.95 V in 1 ms, then a triangle 0.95 <-> 0.85 V of 4 ms period
proc v_triangle {t} {
    set x [expr {($t - $::ts) / 1e-3}]
    if {$x <= 0} {
        return 0.0
    } elseif {$x <= 1} {
        return [expr {0.95 * $x}]
    }
    set p [expr {fmod($x - 1, 4.0)}]
    return [expr {$p <= 2 ? 0.95 - 0.05 * $p : 0.85 + 0.05 * ($p - 2)}]
}

# logic signal at 1.8 V from edge times (a rise first, then alternately), 10 ns ramps
proc logic {edges t} {
    set c {0 0}
    set level 0.0
    foreach e $edges {
        set next [expr {1.8 - $level}]
        lappend c $e $level [expr {$e + 1e-8}] $next
        set level $next
    }
    return [pwl $c $t]
}

proc edge_times {edges} {
    set out {}
    foreach e $edges {
        lappend out $e [expr {$e + 1e-8}]
    }
    return $out
}

# a wakeup file: vout procedure, PG edges, end time, extra fine times
proc wakeup_case {name vout pg_edges end fine {vin 1.8}} {
    set times [grid [range 0 $end 0.5e-3] [list $::ten [expr {$::ten + 1e-8}] $::ts $end] \
                   [edge_times $pg_edges] $fine]
    set times [lmap t $times {if {$t > $end} continue; set t}]
    set rows [sample $times [list [list const $vin] en_step $vout [list logic $pg_edges]]]
    write $name {time vin en vout pg} $rows
}

# settling exponential, PG at 2.2 ms: answer tau ln(1/(1 - 0.99 F/0.9)) after ts;
# a repeated time point (an ngspice breakpoint) at 1 ms
set fine_settle [range 3.2e-3 3.4e-3 5e-6]
wakeup_case wakeup_settle.txt v_settle {2.2e-3} $tend $fine_settle
set fh [open [file join $outdir wakeup_settle.txt]]
set lines [split [string trimright [read $fh] \n] \n]
close $fh
set at [lsearch -glob $lines " 1.00000000e-03 *"]
write_text wakeup_settle.txt "[join [linsert $lines $at [lindex $lines $at]] \n]\n"

# PG rises at 5 ms, after VOUT has settled: answer 4 ms
wakeup_case wakeup_pg_late.txt v_settle {5e-3} $tend $fine_settle
# overshoot to 0.95 V that comes back: the later entry
wakeup_case wakeup_overshoot.txt v_overshoot {1.5e-3} $tend \
    [concat [range 3.6e-3 3.8e-3 5e-6] [list [expr {$ts + 1e-3}]]]
# overshoot that never comes back (0.95 V to the end)
wakeup_case wakeup_no_return.txt v_stuck_high {1.5e-3} $tend [list [expr {$ts + 1e-3}]]
# sustained triangle oscillation, ending at 0.9 V at ts + 32 ms
set tri [list]
for {set k 1} {$k <= 33} {incr k 2} {
    lappend tri [expr {$ts + $k * 1e-3}] [expr {$ts + ($k + 1) * 1e-3}]
}
wakeup_case wakeup_ringing.txt v_triangle {1.5e-3} [expr {$ts + 32e-3}] \
    [concat $tri [list [expr {$ts + 31.82e-3}]]]
# PG falls at 20 ms and stays low
wakeup_case wakeup_pg_drops.txt v_settle {2.2e-3 20e-3} $tend $fine_settle
# PG low from 10 ms to 10.5 ms: answer 9.5 ms
wakeup_case wakeup_pg_glitch.txt v_settle {2.2e-3 10e-3 10.5e-3} $tend $fine_settle
# run ending 19 ms after EN
wakeup_case wakeup_short.txt v_settle {2.2e-3} 20e-3 $fine_settle
# settled before EN rises
wakeup_case wakeup_settled.txt {const 0.9} {0.2e-3} $tend {}
# all zeros but the time
write wakeup_zeros.txt {time vin en vout pg} \
    [lmap t [grid [range 0 $tend 1e-3]] {list $t 0 0 0 0}]

# ---- loop: frequency t t -------------------------------------------------------------------------
# T = A0 / prod(1 + j f/fp), times an optional resonance 1/(1 - (f/f0)^2 + j f/(f0 Q)); re im
proc loop_gain {a0 poles res f} {
    set re $a0
    set im 0.0
    set dens {}
    foreach p $poles {
        lappend dens 1.0 [expr {$f / $p}]
    }
    if {[llength $res]} {
        lassign $res f0 q
        lappend dens [expr {1 - ($f / $f0) ** 2}] [expr {$f / ($f0 * $q)}]
    }
    foreach {dr di} $dens {
        set m [expr {$dr * $dr + $di * $di}]
        set nr [expr {($re * $dr + $im * $di) / $m}]
        set ni [expr {($im * $dr - $re * $di) / $m}]
        set re $nr
        set im $ni
    }
    return [list $re $im]
}

# frequencies from 10^d1 to 10^d2 Hz at n points a decade
proc decades {d1 d2 n} {
    set out {}
    for {set i 0} {$i <= ($d2 - $d1) * $n} {incr i} {
        lappend out [expr {10.0 ** ($d1 + double($i) / $n)}]
    }
    return $out
}

proc loop_case {name a0 poles d1 d2 {res {}} {extra {}}} {
    set rows {}
    foreach f [grid [decades $d1 $d2 40] $extra] {
        lappend rows [list $f {*}[loop_gain $a0 $poles $res $f]]
    }
    write $name {frequency t t} $rows
}

loop_case loop_2pole.txt 1000.0 {10.0 1e4} 0 7
loop_case loop_3pole.txt 3162.2776601683795 {3.0 2e4 2e5} 0 7
loop_case loop_3pole_neg.txt 1e4 {10.0 3e3 1e4} 0 7
loop_case loop_nocross.txt 1000.0 {10.0} 0 3
loop_case loop_lowgain.txt 20.0 {10.0 1e5} 0 7
loop_case loop_peaking.txt 1000.0 {10.0} 0 6 {1e5 30.0} [range 9e4 1.1e5 500.0]
loop_case loop_positive.txt -1000.0 {10.0 1e4} 0 7
write loop_zeros.txt {frequency t t} [lmap f [decades 0 7 10] {list $f 0 0}]

# ---- spread: temp vref vref_raw ------------------------------------------------------------------
# vref = 0.5 + 1e-6 (T - 35)^2; vref_raw = vref + 4e-5 (T - 27)

set temps {0 10 20 27 35 50 60 70}
proc vref_parabola {t} {
    return [expr {0.5 + 1e-6 * ($t - 35) ** 2}]
}
write spread_parabola.txt {temp vref vref_raw} [lmap t $temps {
    list $t [vref_parabola $t] [expr {[vref_parabola $t] + 4e-5 * ($t - 27)}]
}]
write spread_stuck.txt {temp vref vref_raw} [lmap t $temps {
    list $t [expr {0.2 + 1e-5 * $t}] [expr {0.2 + 1e-5 * $t}]
}]
write spread_outlier.txt {temp vref vref_raw} [lmap t $temps {
    list $t [expr {$t == 70 ? 0.56 : [vref_parabola $t]}] [vref_parabola $t]
}]
write spread_few.txt {temp vref vref_raw} [lmap t {0 25 50 70} {list $t 0.5 0.5}]
write spread_narrow.txt {temp vref vref_raw} [lmap t {0 10 20 30 40 50} {list $t 0.5 0.5}]
write spread_zeros.txt {temp vref vref_raw} [lmap t $temps {list $t 0 0}]

# ---- kick: temp vref vref_nokick -----------------------------------------------------------------
# vref as above; vref_nokick = vref - 2e-5 T/70 (0.02 mV at 70 C), or 0.3 mV above vref at 35 C
# only, or stuck at 0.05 V (a core that stays off without its kick)

write kick_small.txt {temp vref vref_nokick} [lmap t $temps {
    list $t [vref_parabola $t] [expr {[vref_parabola $t] - 2e-5 * $t / 70.0}]
}]
write kick_peak.txt {temp vref vref_nokick} [lmap t $temps {
    list $t [vref_parabola $t] [expr {[vref_parabola $t] + ($t == 35 ? 3e-4 : 0.0)}]
}]
write kick_dead.txt {temp vref vref_nokick} [lmap t $temps {list $t [vref_parabola $t] 0.05}]

# ---- pg_seq: time vin en vout pg -----------------------------------------------------------------
# piecewise-linear columns, corners in ms; every corner a sample, so that the answers are exact

proc pwl_case {end cols} {
    set times [list 0 [expr {$end * 1e-3}]]
    foreach c $cols {
        lappend times {*}[corners [ms $c]]
    }
    foreach t [range 0 [expr {$end * 1e-3}] 0.5e-3] {
        lappend times $t
    }
    set times [grid $times]
    set rows [lmap t $times {
        set r [list $t]
        foreach c $cols {
            lappend r [pwl [ms $c] $t]
        }
        set r
    }]
    return $rows
}

# good: one PG rise per enable, a load-step droop that PG rides out, re-enable after 1 ms off,
# a 20 ns EN glitch
write pg_seq_good.txt {time vin en vout pg} [pwl_case 22 {
    {0 1.8 22 1.8}
    {0 0  1.0 0  1.00001 1.8  10.0 1.8  10.00001 0  11.0 0  11.00001 1.8
     15.0 1.8  15.00001 0  15.00002 0  15.00003 1.8  20.0 1.8  20.00001 0  22 0}
    {0 0  1.2 0  2.2 0.88  4.2 0.90  6.0 0.90  6.00001 0.80  6.5 0.90  10.0 0.90
     11.0 0.70  11.5 0.90  20.0 0.90  22 0.70}
    {0 0  3.0 0  3.00001 1.8  10.001 1.8  10.00101 0  12.5 0  12.50001 1.8
     15.0001 1.8  15.00011 0  16.5 0  16.50001 1.8  20.001 1.8  20.00101 0  22 0}
}]
# brown-out: VOUT pulled to 0.70 V and back; PG falls at 0.76 V, rises at 0.82 V
write pg_seq_brownout.txt {time vin en vout pg} [pwl_case 14 {
    {0 1.8 14 1.8}
    {0 0  1.0 0  1.00001 1.8  14 1.8}
    {0 0  1.0 0  2.0 0.9  10.0 0.9  11.0 0.70  12.0 0.90  14 0.90}
    {0 0  3.0 0  3.00001 1.8  10.7 1.8  10.70001 0  11.6 0  11.60001 1.8  14 1.8}
}]
# the failure of R7: a PG pulse at 0.74 V on re-enable and a rise with EN low
write pg_seq_r7bad.txt {time vin en vout pg} [pwl_case 19 {
    {0 1.8 19 1.8}
    {0 0  1.0 0  1.00001 1.8  10.0 1.8  10.00001 0  11.0 0  11.00001 1.8
     17.0 1.8  17.00001 0  19 0}
    {0 0  1.0 0  2.0 0.9  10.0 0.9  11.0 0.70  12.0 0.90  17.0 0.9  19.0 0.6}
    {0 0  3.0 0  3.00001 1.8  10.001 1.8  10.00101 0  11.2 0  11.20001 1.8
     11.4 1.8  11.40001 0  13.0 0  13.00001 1.8  17.001 1.8  17.00101 0
     18.0 0  18.00001 1.8  18.1 1.8  18.10001 0  19 0}
}]
# PG never rises
write pg_seq_never.txt {time vin en vout pg} [pwl_case 8 {
    {0 1.8 8 1.8}
    {0 0  1.0 0  1.00001 1.8  8 1.8}
    {0 0  1.0 0  2.0 0.9  8 0.9}
    {0 0  8 0}
}]
# VIN 0 -> 1.8 V in 10 ms, EN tied to VIN; PG (at VIN) pulses at 3 ms (VIN 0.54 V), high from 8 ms;
# every level low under 0.7 V of VIN (wave::logic): the pulse at 0.54 V is no rise, at 5 ms
# (VIN 0.9 V, pg_seq_ramp_mid.txt) it is
proc vin_ramp {t} {
    return [expr {min(1.8, 0.18 * $t)}]
}
# the ramp case, PG pulsing from t0 to t0 + 0.3 ms (in ms) and high from 8 ms
proc pg_ramp_case {file t0} {
    set t1 [expr {$t0 + 0.3}]
    set pg [list 0 0  $t0 0  [expr {$t0 + 0.00001}] [vin_ramp [expr {$t0 + 0.00001}]] \
                $t1 [vin_ramp $t1]  [expr {$t1 + 0.00001}] 0  8.0 0 \
                8.00001 [vin_ramp 8.00001]  10.0 1.8  15 1.8]
    write $file {time vin en vout pg} [pwl_case 15 [list \
        {0 0  10.0 1.8  15 1.8} \
        {0 0  10.0 1.8  15 1.8} \
        {0 0  1.0 0  9.0 0.9  15 0.9} \
        $pg]]
}
pg_ramp_case pg_seq_ramp.txt 3.0
pg_ramp_case pg_seq_ramp_mid.txt 5.0
# RDY (at VIN) on the same ramp: pulses over 4.0..4.3 ms (VIN 0.72 V) and 6.0..6.2 ms (1.08 V),
# high from 8 ms (1.44 V)
set rdy [list 0 0  4.0 0  4.00001 [vin_ramp 4.00001]  4.3 [vin_ramp 4.3]  4.30001 0  6.0 0 \
             6.00001 [vin_ramp 6.00001]  6.2 [vin_ramp 6.2]  6.20001 0  8.0 0 \
             8.00001 [vin_ramp 8.00001]  10.0 1.8  15 1.8]
set pg [list 0 0  9.0 0  9.00001 [vin_ramp 9.00001]  10.0 1.8  15 1.8]
write pg_seq_rdy.txt {time vin en vout pg rdy} [pwl_case 15 [list \
    {0 0  10.0 1.8  15 1.8} \
    {0 0  10.0 1.8  15 1.8} \
    {0 0  1.0 0  9.0 0.9  15 0.9} \
    $pg $rdy]]
write pg_seq_zeros.txt {time vin en vout pg} \
    [lmap t [grid [range 0 10e-3 0.5e-3]] {list $t 0 0 0 0}]

# ---- iq: time iin en vout vref -------------------------------------------------------------------
# EN high 1..10 ms

# iin: 1 nA off, a 2 uA charging spike, 190 nA, 190 -> 210 nA over 4..10 ms (mean 200 nA over
# 5..9 ms); after EN falls 2 + 18 exp(-(t - 10 ms)/1 ms) nA
proc iq_iin {t} {
    if {$t > 10.00001e-3} {
        return [expr {(2 + 18 * exp(-($t - 10e-3) / 1e-3)) * 1e-9}]
    }
    return [pwl [ms {0 1e-9  1.0 1e-9  1.00001 2e-6  1.05 2e-6  1.06 190e-9  4.0 190e-9
                     10.0 210e-9  10.00001 20e-9}] $t]
}
# VOUT decays as 0.9 exp(-(t - 10 ms)/2 ms)
proc iq_vout {t {level 0.9}} {
    if {$t > 10e-3} {
        return [expr {$level * exp(-($t - 10e-3) / 2e-3)}]
    }
    return [pwl [ms [list 0 0  1.5 0  2.5 $level  10.0 $level]] $t]
}
proc iq_vref {level t} {
    return [pwl [ms [list 0 0  1.0 0  1.5 $level  10.0 $level  10.1 0  16 0]] $t]
}
proc iq_en {t} {
    return [pwl [ms {0 0  1.0 0  1.00001 1.8  10.0 1.8  10.00001 0  16 0}] $t]
}
set iq_times [grid [range 0 16e-3 0.25e-3] [range 15e-3 16e-3 10e-6] \
                  [corners [ms {0 0 1.0 0 1.00001 0 1.05 0 1.06 0 1.5 0 2.5 0 4.0 0 10.0 0
                                10.00001 0 10.1 0}]]]
write iq_steps.txt {time iin en vout vref} \
    [sample $iq_times {iq_iin iq_en iq_vout {iq_vref 0.5}}]
write iq_stuck.txt {time iin en vout vref} \
    [sample $iq_times {iq_iin iq_en {apply {t {iq_vout $t 0.36}}} {iq_vref 0.2}}]
write iq_zeros.txt {time iin en vout vref} \
    [lmap t [grid [range 0 16e-3 0.5e-3]] {list $t 0 0 0 0}]

# shares: a quarter and three quarters of iin; the bad case meters nine tenths of it
proc iq_part {k t} {
    return [expr {$k * [iq_iin $t]}]
}
write iq_shares.txt {time iin en vout vref i_core i_reg} \
    [sample $iq_times {iq_iin iq_en iq_vout {iq_vref 0.5} {iq_part 0.25} {iq_part 0.75}}]
write iq_shares_short.txt {time iin en vout vref i_core i_reg} \
    [sample $iq_times {iq_iin iq_en iq_vout {iq_vref 0.5} {iq_part 0.25} {iq_part 0.65}}]

# ---- startup: time vin vref vout -----------------------------------------------------------------
# VIN 0 -> 1.8 V in 1 us; VREF 0.52 V at 0.6 ms, 0.5 V at 1.6 ms, drifting to 0.501 V
# over 2..8 ms; VOUT peaks at 0.905 V

proc startup_case {name vref vout} {
    write $name {time vin vref vout} [pwl_case 8 [list {0 0  0.001 1.8  8 1.8} $vref $vout]]
}
startup_case startup_ramp.txt {0 0  0.1 0  0.6 0.52  1.6 0.5  2.0 0.5  8.0 0.501} \
    {0 0  0.6 0  2.0 0.905  3.0 0.9  8.0 0.9}
startup_case startup_stuck.txt {0 0  0.1 0  0.6 0.2  8.0 0.2} {0 0  0.6 0  2.0 0.36  8.0 0.36}
startup_case startup_novout.txt {0 0  0.1 0  0.6 0.52  1.6 0.5  2.0 0.5  8.0 0.501} {0 0  8.0 0}
write startup_zeros.txt {time vin vref vout} \
    [lmap t [grid [range 0 8e-3 0.5e-3]] {list $t 0 0 0}]

# ---- disturb: time vin en vout pg vref iin -------------------------------------------------------
# EN tied to VIN; VIN 1.5 V, 1.95 V from 4 to 5 ms (10 us edges); PG (at VIN) rises at 1 ms;
# VREF 0.5 V from 0.5 ms; 1 us grid over 4..4.4 and 6..6.3 ms, 10 us elsewhere

proc disturb_case {name vout pg {vref 0.5} {iin {0 1e-6  10 1e-6}}} {
    set vin {0 1.5  4.0 1.5  4.01 1.95  5.0 1.95  5.01 1.5  10 1.5}
    set times [grid [range 0 10e-3 10e-6] [range 4e-3 4.4e-3 1e-6] [range 6e-3 6.3e-3 1e-6] \
                   [corners [ms $vin]] [corners [ms $vout]] [corners [ms $pg]] [corners [ms $iin]]]
    set vr [list 0 0  0.5 0  0.50001 $vref  10 $vref]
    write $name {time vin en vout pg vref iin} [lmap t $times {
        set v [pwl [ms $vin] $t]
        list $t $v $v [pwl [ms $vout] $t] [expr {[pwl [ms $pg] $t] * $v}] [pwl [ms $vr] $t] \
            [pwl [ms $iin] $t]
    }]
}
# good: +20 mV after the rise, -30 mV after the fall, a 10 mV hump over 6..10 ms;
# iin 5 uA over 6..8 ms, 1 uA elsewhere
disturb_case disturb_good.txt \
    {0 0  1.0 0.9  4.01 0.9  4.02 0.92  4.05 0.9  5.01 0.9  5.02 0.87  5.05 0.9
     6.0 0.9  8.0 0.91  10.0 0.9} \
    {0 0  1.0 0  1.00001 1  10 1} 0.5 {0 1e-6  6.0 1e-6  6.00001 5e-6  8.0 5e-6  8.00001 1e-6  10 1e-6}
# bad: VOUT to 0.70 V over 4.0..4.3 ms and to 1.05 V over 6.0..6.2 ms with PG high;
# PG low 7.0..7.5 ms
disturb_case disturb_bad.txt \
    {0 0  1.0 0.9  4.0 0.9  4.1 0.7  4.2 0.7  4.3 0.9  6.0 0.9  6.1 1.05  6.2 0.9  10 0.9} \
    {0 0  1.0 0  1.00001 1  7.0 1  7.00001 0  7.5 0  7.50001 1  10 1}
# dead: VREF stuck at 0.2 V, VOUT at 0.36 V
disturb_case disturb_dead.txt {0 0  1.0 0.36  10 0.36} {0 0  10 0} 0.2
# threshold: VOUT 0.9 -> 0.7 V over 3..5 ms, back to 0.9 V over 5.2..7.2 ms;
# PG falls at 4.35 ms (VOUT 0.765 V) and rises at 6.6 ms (VOUT 0.84 V)
disturb_case disturb_thr.txt {0 0  1.0 0.9  3.0 0.9  5.0 0.7  5.2 0.7  7.2 0.9  10 0.9} \
    {0 0  1.0 0  1.00001 1  4.35 1  4.35001 0  6.6 0  6.60001 1  10 1}
write disturb_zeros.txt {time vin en vout pg vref iin} \
    [lmap t [grid [range 0 10e-3 0.5e-3]] {list $t 0 0 0 0 0 0}]

# settle: VIN 1.8 V, PG high from 1 ms; VOUT 0.9 V, a load step at 3 ms gives
# 0.9 - 0.05 exp(-(t - 3 ms)/0.1 ms), its release at 4.5 ms adds 0.06 exp(-(t - 4.5 ms)/0.2 ms);
# 1 us grid over 3..4 and 4.5..5.5 ms, 10 us elsewhere, to 6 ms
proc settle_vout {t} {
    set v 0.9
    if {$t > 3e-3} {
        set v [expr {$v - 0.05 * exp(-($t - 3e-3) / 0.1e-3)}]
    }
    if {$t > 4.5e-3} {
        set v [expr {$v + 0.06 * exp(-($t - 4.5e-3) / 0.2e-3)}]
    }
    return $v
}
set settle_times [grid [range 0 6e-3 10e-6] [range 3e-3 4e-3 1e-6] [range 4.5e-3 5.5e-3 1e-6]]
write disturb_settle.txt {time vin en vout pg vref iin} [lmap t $settle_times {
    set pg [expr {$t >= 1e-3 ? 1.8 : 0.0}]
    list $t 1.8 1.8 [settle_vout $t] $pg 0.5 1e-6
}]

# ---- disturb, supply held under the lock-out: time vin en vout pg vref iin rdy -------------------
# EN tied to VIN; VIN 1.35 V from 10 us, 1.8 V from 4.01 ms; RDY (at VIN) rises at 5 ms, PG at
# 6 ms; VOUT from 5 ms to 0.9 V at 5.3 ms; VREF 0.5 V from 0.5 ms, 0.503 V at 5.1 ms, back at
# 5.4 ms; 10 ns edges; 10 us grid, 1 us over 4.9..5.5 ms

proc hold_case {name vout rdy vref} {
    set vin {0 0  0.01 1.35  4.0 1.35  4.01 1.8  8.0 1.8}
    set pg  {0 0  6.0 0  6.00001 1  8.0 1}
    set times [grid [range 0 8e-3 10e-6] [range 4.9e-3 5.5e-3 1e-6] [corners [ms $vin]] \
                   [corners [ms $vout]] [corners [ms $rdy]] [corners [ms $vref]] [corners [ms $pg]]]
    write $name {time vin en vout pg vref iin rdy} [lmap t $times {
        set v [pwl [ms $vin] $t]
        list $t $v $v [pwl [ms $vout] $t] [expr {[pwl [ms $pg] $t] * $v}] [pwl [ms $vref] $t] \
            1e-6 [expr {[pwl [ms $rdy] $t] * $v}]
    }]
}
# good: RDY low while held, VOUT 30 mV at most (2 ms)
hold_case hold_good.txt {0 0  2.0 0.03  4.0 0.02  5.0 0.02  5.3 0.9  8.0 0.9} \
    {0 0  5.0 0  5.00001 1  8.0 1} {0 0  0.5 0.5  5.0 0.5  5.1 0.503  5.4 0.5  8.0 0.5}
# bad: RDY high over 1.0..1.2 ms, VOUT to 0.5 V meanwhile, VREF down to 0.45 V at 1.1 ms
hold_case hold_bad.txt {0 0  1.0 0.02  1.2 0.5  1.5 0.02  5.0 0.02  5.3 0.9  8.0 0.9} \
    {0 0  1.0 0  1.00001 1  1.2 1  1.20001 0  5.0 0  5.00001 1  8.0 1} \
    {0 0  0.5 0.5  1.0 0.5  1.1 0.45  1.2 0.5  5.0 0.5  5.1 0.503  5.4 0.5  8.0 0.5}
# dead: VREF stuck at 0.2 V, VOUT at 0.36 V from 5.3 ms
hold_case hold_dead.txt {0 0  5.0 0  5.3 0.36  8.0 0.36} {0 0  5.0 0  5.00001 1  8.0 1} \
    {0 0  0.5 0.2  8.0 0.2}

# ---- files that reading must refuse, and one it must accept --------------------------------------
set good [list {0 1.8 0 0 0} {1e-3 1.8 1.8 0.5 0} {2e-3 1.8 1.8 0.9 1.8} {3e-3 1.8 1.8 0.9 1.8}]
set head "[header {time vin en vout pg}]\n"
proc rows_text {rows} {
    return [join [lmap r $rows {row $r}] \n]\n
}
write_text bad_text.txt "$head[rows_text [lrange $good 0 1]] 2.00000000e-03  1.80000000e+00  1.80000000e+00  abc             1.80000000e+00 \n"
set short [row {1e-3 1.8 1.8 0.5}]
write_text bad_short_row.txt "$head[row {0 1.8 0 0 0}]\n$short\n[rows_text [lrange $good 2 end]]"
write_text bad_nan.txt "$head[rows_text [lrange $good 0 1]] 2.00000000e-03  1.80000000e+00  1.80000000e+00  nan             1.80000000e+00 \n"
write_text bad_inf.txt "$head[rows_text [lrange $good 0 1]] 2.00000000e-03  1.80000000e+00  1.80000000e+00 -inf             1.80000000e+00 \n"
write_text bad_noheader.txt [rows_text $good]
write_text bad_empty.txt ""
write_text bad_header_only.txt $head
write_text bad_one_row.txt "$head[rows_text [lrange $good 0 0]]"
write_text bad_decreasing.txt "$head[rows_text [list {0 1.8 0 0 0} {2e-3 1.8 1.8 0.5 0} {1e-3 1.8 1.8 0.9 1.8} {3e-3 1.8 1.8 0.9 1.8}]]"
write_text bad_no_pg.txt "[header {time vin en vout}]\n[rows_text [lmap r $good {lrange $r 0 3}]]"
write_text bad_all_zero.txt "$head[rows_text [lrepeat 5 {0 0 0 0 0}]]"
write ok_breakpoint.txt {time y} {{0 0} {1 1} {1 2} {2 3}}
