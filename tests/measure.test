# ==================================================================================================
# measure.test  tcltest cases of the measurement scripts
# ==================================================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::customMatch

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]   ;# known-answer files of make_cases.tcl, listed in their README
foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_RAMP} {
    unset -nocomplain env($name)
}
foreach script {wave wakeup loop spread pg_seq iq startup disturb} {
    source [file join $root measure $script.tcl]
}
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file mkdir $tmp

# ---- helpers -------------------------------------------------------------------------------------
# answers from the closed forms that make_cases.tcl sampled, never from the scripts' own arithmetic
proc case {name} {
    return [file join $::cases $name]
}

# named figures of a measure result, in order
proc figs {result args} {
    return [lmap name $args {dict get $result figures $name}]
}

# -match near: expected a list of value-tolerance pairs, actual a list of values;
# tolerances per case: the 9 printed digits, and linear interpolation where a curve is sampled
proc near_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        lassign $e value tol
        if {![string is double -strict $a] || abs($a - $value) > $tol} {
            return 0
        }
    }
    return 1
}
customMatch near near_match

# a script run as signoff runs it: exit, stdout, stderr; a must-fail case wants its failing
# value with exit 0 and a reason on stderr, or exit 1 with a message
proc run {script args} {
    set out [file join $::tmp out.txt]
    set err [file join $::tmp err.txt]
    set code [catch {exec [info nameofexecutable] [file join $::root measure $script] \
                         {*}$args > $out 2> $err}]
    set fh [open $out]; set o [read $fh]; close $fh
    set fh [open $err]; set e [read $fh]; close $fh
    return [list $code $o $e]
}

# form of a script's output: stdout lines `name = number`, stderr lines led by the script's name
# (signoff reads both in one log: a stderr line must never parse as a figure); "ok" or the bad line
proc form {script result} {
    lassign $result code o e
    foreach line [split [string trimright $o \n] \n] {
        if {$line ne "" && ![regexp {^[a-z_][a-z0-9_]* = [-+]?[0-9.]+(e[-+]?[0-9]+)?$} $line]} {
            return "stdout: $line"
        }
    }
    foreach line [split [string trimright $e \n] \n] {
        if {$line ne "" && ![string match "$script: *" $line]} {
            return "stderr: $line"
        }
    }
    return ok
}

# degrees; closed forms of the loop cases
proc deg {x} {
    return [expr {$x * 180.0 / acos(-1)}]
}
# |T| of A0/prod(1 + j f/fp) and its phase in degrees (unwrapped: a sum).
proc pole_mag {a0 poles f} {
    set m [expr {abs($a0)}]
    foreach p $poles {
        set m [expr {$m / hypot(1.0, $f / $p)}]
    }
    return $m
}
proc pole_phase {poles f} {
    set ph 0.0
    foreach p $poles {
        set ph [expr {$ph - [deg [expr {atan($f / $p)}]]}]
    }
    return $ph
}
# 0 dB frequency, bisection on log f
proc pole_ugf {a0 poles} {
    set lo 0.0
    set hi 9.0
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[pole_mag $a0 $poles [expr {10.0 ** $mid}]] > 1.0} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return [expr {10.0 ** $lo}]
}

# ---- wave.tcl: reading ---------------------------------------------------------------------------

test wave-read-1 {an ngspice AC header: the second t is t#im} -body {
    dict get [wave::load [case loop_2pole.txt] {frequency t t#im}] names
} -result {frequency t t#im}

test wave-read-2 {rows and columns of a transient} -body {
    set w [wave::load [case wakeup_settle.txt] {time vin en vout pg}]
    list [dict get $w names] [expr {[dict get $w rows] > 100}]
} -result {{time vin en vout pg} 1}

test wave-read-3 {a repeated time point (breakpoint) is allowed} -body {
    dict get [wave::load [case ok_breakpoint.txt] {time y}] rows
} -result 4

set bad {
    missing.txt         {no such file}
    bad_empty.txt       {empty file}
    bad_noheader.txt    {no header}
    bad_header_only.txt {0 row(s)}
    bad_one_row.txt     {1 row(s)}
    bad_text.txt        {non-numeric field 'abc' (column 'vout')}
    bad_nan.txt         {non-numeric field 'nan'}
    bad_inf.txt         {non-numeric field '-inf'}
    bad_short_row.txt   {4 fields, the header names 5}
    bad_decreasing.txt  {scale 'time' decreases}
    bad_no_pg.txt       {column 'pg' absent}
    bad_all_zero.txt    {does not advance}
}
set i 0
foreach {file message} $bad {
    incr i
    test wave-refuse-$i "reading refuses $file" -body {
        list [catch {wave::load [case $file] {time vin en vout pg}} msg] \
            [string match "*$message*" $msg]
    } -result {1 1}
}

test wave-refuse-13 {a scale other than the one expected} -body {
    catch {wave::load [case loop_2pole.txt] {time t}} msg
    set msg
} -match glob -result {*scale (first column) is 'frequency', 'time' was expected}

test wave-refuse-14 {a leading-zero integer reads as decimal, not octal} -setup {
    set f [file join $tmp octal.txt]
    set fh [open $f w]
    puts $fh " time y\n 0 010\n 1 020"
    close $fh
} -body {
    wave::at {*}[lmap c {time y} {wave::col [wave::load $f] $c}] 0.5
} -result 15.0

# ---- wave.tcl: measuring (small known lists) -----------------------------------------------------

test wave-at-1 {linear between samples; the later sample at a repeated point} -body {
    set w [wave::load [case ok_breakpoint.txt]]
    set xs [wave::col $w time]
    set ys [wave::col $w y]
    list [wave::at $xs $ys 0.5] [wave::at $xs $ys 1] [wave::at $xs $ys 1.5] [wave::at $xs $ys 2]
} -result {0.5 2.0 2.5 3.0}

test wave-at-2 {a time outside the data is an error} -body {
    catch {wave::at {0 1} {0 1} 1.5} msg
    set msg
} -result {time 1.5 lies outside the data (0 to 1)}

test wave-mean-1 {trapezoidal mean across a breakpoint: (0.5 + 0 + 2.5)/2} -body {
    wave::mean {0 1 1 2} {0 1 2 3} 0 2
} -result 1.5

test wave-mean-2 {mean over a window whose ends fall between samples} -body {
    # y = t on 0..4: mean over 0.5..3.5 is 2
    wave::mean {0 1 2 3 4} {0 1 2 3 4} 0.5 3.5
} -result 2.0

test wave-minmax-1 {min and max over a window include the interpolated ends} -body {
    wave::minmax {0 1 2 3} {0 10 0 10} 0.25 1.5
} -result {2.5 10}

test wave-cross-1 {crossings with direction, interpolated} -body {
    set xs {0 1 2 3 4}
    set ys {0 1 0 1 0}
    list [wave::crossings $xs $ys 0.5 rise] [wave::crossings $xs $ys 0.5 fall] \
        [wave::edges $xs $ys 0.25]
} -result {{0.5 2.5} {1.5 3.5} {{0.25 1} {1.75 -1} {2.25 1} {3.75 -1}}}

test wave-cross-2 {a sample exactly at the level counts as below: the crossing leaves it} -body {
    wave::crossings {0 1 2 3} {0 0.5 1 0.5} 0.5 either
} -result {1.0 3.0}

test wave-high-1 {high intervals from the first sample and to the last} -body {
    wave::high_intervals {0 1 2 3 4} {1 -1 -1 1 1} 0
} -result {{0 0.5} {2.5 4}}

test wave-entry-1 {last entry into a band after an excursion} -body {
    # in band 0.9..1.1 at 2, out at 3, back in at 4.5 (between 4 and 5)
    wave::band_entry {0 1 2 3 4 5 6} {0 0.5 1 2 1.2 1.0 1.0} 0.9 1.1
} -match near -result {{4.5 1e-12}}

test wave-entry-2 {last entry of two conditions: the later of the two} -body {
    set xs {0 1 2 3 4}
    wave::last_entry $xs [list [list band {0 1 1 1 1} 0.5 1.5] [list above {0 0 0 1 1} 0.5]]
} -result 2.5

test wave-entry-3 {no entry when the last sample is outside} -body {
    wave::band_entry {0 1 2} {1 1 2} 0.9 1.1
} -result {}

test wave-number-1 {SPICE numbers in options} -body {
    lmap v {5m 1u 2meg 10ms 1.8 -3e-3 4k} {wave::number $v}
} -result {0.005 1e-6 2000000.0 0.01 1.8 -0.003 4000.0}

test wave-number-2 {a word that is no number} -body {
    catch {wave::number abc} msg
    set msg
} -result {'abc' is not a number}

test wave-args-1 {file first, options after, defaults from SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) /run/x
    set a [wave::cli_args {-on_window 1m 2m} iq {-on_window 2 -off_window 2}]
    set b [wave::cli_args {f.txt -hold_window 1 2 -hold_window 3 4} pg_seq {-hold_window 2} {-hold_window}]
    unset env(SIGNOFF_DIR)
    list [dict get $a file] [dict get $a on_window] [dict get $b file] [dict get $b hold_window]
} -result {/run/x/iq.txt {0.001 0.002} f.txt {{1.0 2.0} {3.0 4.0}}}

test wave-args-2 {bad options} -body {
    list [catch {wave::cli_args {f -bogus 1} x {-vdd 1}} m1] $m1 \
        [catch {wave::cli_args {f -vdd} x {-vdd 1}} m2] $m2 \
        [catch {wave::cli_args {f -vdd one} x {-vdd 1}} m3] $m3 \
        [catch {wave::cli_args {} x {}} m4] $m4
} -result {1 {unknown option '-bogus' (options: -vdd)} 1 {option -vdd takes 1 value(s)} 1 {option -vdd: 'one' is not a number} 1 {no data file given and SIGNOFF_DIR is not set}}

# ---- wakeup.tcl ----------------------------------------------------------------------------------
# files end at 32 ms; tolerance 5e-5 ms: the 5 us grid moves the entry by dt^2/(8 tau) = 6e-6 ms

set t0 1.000005e-3   ;# EN crosses 0.9 V
set ts 1.00001e-3    ;# VOUT starts

test wakeup-1 {settling exponential, tau 0.5 ms: entry tau ln(1/(1 - 0.99 F/0.9))} -body {
    figs [wakeup::measure [case wakeup_settle.txt] {vdd 1.8}] t_ms vout_max_v
} -match near -result [apply {{} {
    set F [expr {0.9 * (1 - exp(-(32e-3 - $::ts) / 0.5e-3))}]
    set x [expr {-0.5e-3 * log(1 - 0.99 * $F / 0.9)}]
    list [list [expr {($::ts + $x - $::t0) * 1e3}] 5e-5] [list $F 1e-8]
}}]

test wakeup-2 {PG rises 4 ms after EN, after VOUT settled: PG's rise is the answer} -body {
    figs [wakeup::measure [case wakeup_pg_late.txt] {vdd 1.8}] t_ms
} -match near -result {{4.0 1e-6}}

test wakeup-3 {overshoot to 0.95 V that comes back: the later entry, not 0.938 ms} -body {
    figs [wakeup::measure [case wakeup_overshoot.txt] {vdd 1.8}] t_ms vout_max_v
} -match near -result [apply {{} {
    set F [expr {0.9 + 0.05 * exp(-(32e-3 - $::ts - 1e-3) / 1e-3)}]
    set x [expr {-1e-3 * log((1.01 * $F - 0.9) / 0.05)}]
    list [list [expr {($::ts + 1e-3 + $x - $::t0) * 1e3}] 5e-5] {0.95 1e-9}
}}]

test wakeup-4 {overshoot that never returns (0.95 V at the end): failing} -body {
    figs [wakeup::measure [case wakeup_no_return.txt] {vdd 1.8}] t_ms vout_max_v
} -result {1000 1000}

test wakeup-5 {sustained ringing: the entry lies in the last cycle, 31.82 ms, over the limit} -body {
    set t [figs [wakeup::measure [case wakeup_ringing.txt] {vdd 1.8}] t_ms]
    list $t [expr {$t > 10}]
} -match near -result [list [list [expr {($ts + 31.82e-3 - $t0) * 1e3}] 1e-6] {1 0}]

test wakeup-6 {PG low at the end: failing} -body {
    figs [wakeup::measure [case wakeup_pg_drops.txt] {vdd 1.8}] t_ms
} -result 1000

test wakeup-7 {PG low from 10 to 10.5 ms: the later rise, 9.5 ms} -body {
    figs [wakeup::measure [case wakeup_pg_glitch.txt] {vdd 1.8}] t_ms
} -match near -result {{9.5 1e-6}}

test wakeup-8 {run shorter than 30 ms after EN: failing} -body {
    figs [wakeup::measure [case wakeup_short.txt] {vdd 1.8}] t_ms
} -result 1000

test wakeup-9 {output settled before EN rises (not started from off): failing} -body {
    figs [wakeup::measure [case wakeup_settled.txt] {vdd 1.8}] t_ms
} -result 1000

test wakeup-10 {all zeros: failing} -body {
    figs [wakeup::measure [case wakeup_zeros.txt] {vdd 1.8}] t_ms vout_max_v
} -result {1000 1000}

test wakeup-11 {-vdd 4: EN (1.8 V) never reaches 2 V: failing} -body {
    set r [wakeup::measure [case wakeup_settle.txt] {vdd 4}]
    list [figs $r t_ms vout_max_v] [dict get $r notes]
} -result {{1000 1000} {{failing t_ms and vout_max_v: EN never rises through 2.0 V}}}

test wakeup-cli-1 {command line: default file and vdd from SIGNOFF_DIR and SIGNOFF_VDD} -setup {
    file copy -force [case wakeup_settle.txt] [file join $tmp wakeup.txt]
    set env(SIGNOFF_DIR) $tmp
    set env(SIGNOFF_VDD) 1.8
} -body {
    set r [run wakeup.tcl]
    list [lindex $r 0] [lindex $r 1] [form wakeup.tcl $r]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_VDD)
} -result [list 0 "t_ms = 2.3026\nvout_max_v = 0.9\n" ok]

test wakeup-cli-2 {command line: a failing value, its reason on stderr} -body {
    set r [run wakeup.tcl [case wakeup_pg_drops.txt] -vdd 1.8]
    list [lindex $r 0] [lindex $r 1] [form wakeup.tcl $r] [string match *PG\ is\ low* [lindex $r 2]]
} -result [list 0 "t_ms = 1000\nvout_max_v = 0.9\n" ok 1]

set i 0
foreach {file message} $bad {
    incr i
    test wakeup-cli-refuse-$i "command line: $file exits 1, nothing on stdout" -body {
        set r [run wakeup.tcl [case $file] -vdd 1.8]
        list [lindex $r 0] [lindex $r 1] [form wakeup.tcl $r] \
            [string match "wakeup.tcl: error: *$message*" [lindex $r 2]]
    } -result {1 {} ok 1}
}

test wakeup-cli-opts {command line: an unknown option exits 1} -body {
    lrange [run wakeup.tcl [case wakeup_settle.txt] -vdd 1.8 -bogus 1] 0 1
} -result {1 {}}

# ---- loop.tcl ------------------------------------------------------------------------------------
# 40 points a decade from 1 Hz; interpolation against log f errs by under 0.005 deg and 0.01 %
# (seen when these cases were written); against linear frequency it would miss the tolerances

proc loop_answer {a0 poles} {
    set fu [pole_ugf $a0 $poles]
    set dc [expr {20 * log10([pole_mag $a0 $poles 1.0])}]
    # 1e-6 dB at DC, 0.05 % on the crossover, 0.02 deg on the margin
    return [list [list $dc 1e-6] [list $fu [expr {5e-4 * $fu}]] \
                [list [expr {180 + [pole_phase $poles $fu]}] 0.02]]
}

test loop-1 {two poles 10 Hz, 10 kHz, A0 1000: PM 52 deg} -body {
    figs [loop::measure [case loop_2pole.txt]] dc_db ugf_hz pm_deg
} -match near -result [loop_answer 1000.0 {10.0 1e4}]

test loop-2 {the two-pole crossover from the quadratic in f^2} -body {
    figs [loop::measure [case loop_2pole.txt]] ugf_hz
} -match near -result [apply {{} {
    set a [expr {1.0 / (10.0**2 * 1e4**2)}]
    set b [expr {1.0 / 10.0**2 + 1.0 / 1e4**2}]
    set c [expr {1 - 1000.0**2}]
    set fu [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    list [list $fu [expr {5e-4 * $fu}]]
}}]

test loop-3 {three poles 3 Hz, 20 kHz, 200 kHz, A0 70 dB} -body {
    figs [loop::measure [case loop_3pole.txt]] dc_db ugf_hz pm_deg
} -match near -result [loop_answer 3162.2776601683795 {3.0 2e4 2e5}]

test loop-4 {three poles, phase past -180 deg at the crossover: unwrapped, PM < 0} -body {
    figs [loop::measure [case loop_3pole_neg.txt]] dc_db ugf_hz pm_deg
} -match near -result [loop_answer 1e4 {10.0 3e3 1e4}]

test loop-5 {no 0 dB crossing in the data: failing} -body {
    figs [loop::measure [case loop_nocross.txt]] ugf_hz pm_deg
} -result {0 -999}

test loop-6 {DC gain 26 dB, below 30 dB: failing} -body {
    figs [loop::measure [case loop_lowgain.txt]] ugf_hz pm_deg
} -result {0 -999}

test loop-7 {a resonance lifts |T| above 0 dB again: 3 crossings, failing} -body {
    set r [loop::measure [case loop_peaking.txt]]
    list [figs $r ugf_hz pm_deg] [string match "*crosses 0 dB 3 times*" [dict get $r notes]]
} -result {{0 -999} 1}

test loop-8 {T negative real at DC (positive feedback): failing} -body {
    figs [loop::measure [case loop_positive.txt]] ugf_hz pm_deg
} -result {0 -999}

test loop-9 {all zeros: failing, dc_db -999} -body {
    figs [loop::measure [case loop_zeros.txt]] dc_db ugf_hz pm_deg
} -result {-999.0 0 -999}

test loop-cli-1 {command line: -name prefixes the figures} -body {
    set r [run loop.tcl [case loop_2pole.txt] -name ea]
    list [lindex $r 0] [regexp -all -line {^ea_(dc_db|ugf_hz|pm_deg) = } [lindex $r 1]] \
        [form loop.tcl $r]
} -result {0 3 ok}

test loop-cli-2 {command line: no crossing prints the failing values} -body {
    set r [run loop.tcl [case loop_nocross.txt]]
    list [lindex $r 0] [regexp -line {^pm_deg = -999$} [lindex $r 1]] [form loop.tcl $r]
} -result {0 1 ok}

test loop-cli-3 {command line: garbled and missing files exit 1} -body {
    list [lindex [run loop.tcl [case bad_text.txt]] 0] [lindex [run loop.tcl [case missing.txt]] 0]
} -result {1 1}

# ---- spread.tcl ----------------------------------------------------------------------------------
# vref = 0.5 + 1e-6 (T - 35)^2; vref_raw adds 4e-5 (T - 27); exact to the printed digits:
# tolerance 1e-6 mV, 1e-9 V

set temps {0 10 20 27 35 50 60 70}
proc parabola {t} {
    return [expr {0.5 + 1e-6 * ($t - 35) ** 2}]
}

test spread-1 {parabola: spread 1.225 mV, tilted raw spread, mean} -body {
    figs [spread::measure [case spread_parabola.txt]] spread_mv spread_raw_mv vref_mean_v
} -match near -result [apply {{} {
    set v [lmap t $::temps {parabola $t}]
    set raw [lmap t $::temps {expr {[parabola $t] + 4e-5 * ($t - 27)}}]
    set mean [expr {[tcl::mathop::+ {*}$v] / [llength $v]}]
    list {1.225 1e-6} \
        [list [expr {([tcl::mathfunc::max {*}$raw] - [tcl::mathfunc::min {*}$raw]) * 1e3}] 1e-6] \
        [list $mean 1e-9]
}}]

test spread-2 {reference stuck at 0.2 V: failing} -body {
    figs [spread::measure [case spread_stuck.txt]] spread_mv spread_raw_mv
} -result {1000 1000}

test spread-3 {one vref at 0.56 V: spread failing, raw spread measured} -body {
    figs [spread::measure [case spread_outlier.txt]] spread_mv spread_raw_mv
} -match near -result {{1000 0} {1.225 1e-6}}

test spread-4 {all zeros: failing} -body {
    figs [spread::measure [case spread_zeros.txt]] spread_mv spread_raw_mv vref_mean_v
} -result {1000 1000 0.0}

test spread-5 {four temperatures: a bench error} -body {
    list [catch {spread::measure [case spread_few.txt]} msg] $msg
} -match glob -result {1 {*4 temperatures, at least 5 are needed}}

test spread-6 {0 to 50 C only: a bench error} -body {
    list [catch {spread::measure [case spread_narrow.txt]} msg] $msg
} -match glob -result {1 {*do not cover 0.0 to 70.0 C}}

test spread-cli-1 {command line: exit 1 on a bench error, 0 on a stuck reference} -body {
    set a [run spread.tcl [case spread_few.txt]]
    set b [run spread.tcl [case spread_stuck.txt]]
    list [lindex $a 0] [lindex $a 1] [lindex $b 0] [lindex $b 1] [form spread.tcl $a] [form spread.tcl $b]
} -result [list 1 {} 0 "spread_mv = 1000\nspread_raw_mv = 1000\nvref_mean_v = 0.20034\n" ok ok]

test kick-1 {kick: vref_nokick lower by 0.02 mV at 70 C} -body {
    figs [spread::measure [case kick_small.txt] {kick {}}] kick_shift_mv
} -match near -result {{0.02 1e-6}}

test kick-2 {kick: 0.3 mV apart at 35 C only} -body {
    figs [spread::measure [case kick_peak.txt] {kick {}}] kick_shift_mv
} -match near -result {{0.3 1e-6}}

test kick-3 {kick: the core stays off without its kick: failing} -body {
    figs [spread::measure [case kick_dead.txt] {kick {}}] kick_shift_mv
} -result {1000}

test kick-4 {kick: a spread file (no vref_nokick column) is a bench error} -body {
    list [catch {spread::measure [case spread_parabola.txt] {kick {}}} msg]
} -result {1}

test kick-cli-1 {command line: -kick prints the failing value, exit 0; four temperatures exit 1} -body {
    set a [run spread.tcl [case kick_dead.txt] -kick]
    set b [run spread.tcl [case spread_few.txt] -kick]
    list [lindex $a 0] [lindex $a 1] [lindex $b 0] [form spread.tcl $a]
} -result [list 0 "kick_shift_mv = 1000\n" 1 ok]

# ---- pg_seq.tcl ----------------------------------------------------------------------------------
# corners are samples: VOUT at an edge exact to the printed digits, tolerance 1e-7 V;
# edges are 10 ns ramps, crossed 5 ns after they start

test pg-1 {good sequence: one rise per enable, VOUT 0.888 V at the first} -body {
    figs [pg_seq::measure [case pg_seq_good.txt]] \
        vout_pg_rise_min_v pg_rises_max pg_rises_long_min pg_rises_en_low
} -match near -result {{0.88800005 1e-7} {1 0} {1 0} {0 0}}

test pg-2 {hold windows over a load step and a quiet span: no fall} -body {
    figs [pg_seq::measure [case pg_seq_good.txt] {hold_window {{5.5e-3 7e-3} {17e-3 19e-3}}}] \
        pg_falls_hold
} -result 0

test pg-3 {a hold window over a disable counts the fall} -body {
    figs [pg_seq::measure [case pg_seq_good.txt] {hold_window {{9.5e-3 10.5e-3}}}] pg_falls_hold
} -result 1

test pg-4 {a hold window that starts with PG low: failing} -body {
    figs [pg_seq::measure [case pg_seq_good.txt] {hold_window {{11.5e-3 12e-3}}}] pg_falls_hold
} -result 1000

test pg-5 {a PG fall after EN fell does not count in a fall window} -body {
    figs [pg_seq::measure [case pg_seq_good.txt] {fall_window {9.5e-3 10.5e-3}}] \
        vout_pg_fall_v vout_pg_rerise_v
} -result {9 0}

test pg-6 {brown-out: PG falls at 0.76 V and rises again at 0.82 V} -body {
    figs [pg_seq::measure [case pg_seq_brownout.txt] {fall_window {9.5e-3 13e-3}}] \
        vout_pg_fall_v vout_pg_rerise_v vout_pg_rise_min_v pg_rises_max pg_rises_long_min
} -match near -result {{0.759999 1e-7} {0.820001 1e-7} {0.820001 1e-7} {2 0} {2 0}}

test pg-7 {fall window closing before the rise: rerise 0} -body {
    figs [pg_seq::measure [case pg_seq_brownout.txt] {fall_window {9.5e-3 11.5e-3}}] \
        vout_pg_fall_v vout_pg_rerise_v
} -match near -result {{0.759999 1e-7} {0 0}}

test pg-8 {no fall in the window: 9 (failing)} -body {
    figs [pg_seq::measure [case pg_seq_brownout.txt] {fall_window {4e-3 9e-3}}] \
        vout_pg_fall_v vout_pg_rerise_v
} -result {9 0}

test pg-9 {R7 failure: a PG pulse at 0.74 V on re-enable, a rise while EN is low} -body {
    figs [pg_seq::measure [case pg_seq_r7bad.txt]] \
        vout_pg_rise_min_v pg_rises_max pg_rises_long_min pg_rises_en_low
} -match near -result {{0.740001 1e-7} {2 0} {1 0} {1 0}}

test pg-10 {-min_on: enables of 9 and 6 ms; 7 ms leaves the first, 10 ms none} -body {
    list [figs [pg_seq::measure [case pg_seq_r7bad.txt] {min_on 7e-3}] pg_rises_long_min] \
        [figs [pg_seq::measure [case pg_seq_r7bad.txt] {min_on 10e-3}] pg_rises_long_min]
} -result {1 0}

test pg-11 {PG never rises: failing values} -body {
    figs [pg_seq::measure [case pg_seq_never.txt] {hold_window {{5e-3 6e-3}}}] \
        vout_pg_rise_min_v pg_rises_max pg_rises_long_min pg_rises_en_low pg_falls_hold
} -result {0 0 0 0 1000}

# every level low under 0.7 V of VIN (wave::logic): pg-12's pulse at 0.54 V is no rise;
# pg-12b keeps the must-catch, the same pulse at 0.9 V
test pg-12 {VIN ramp, EN tied to VIN: a PG pulse at VIN = 0.54 V (under 0.7 V) is not a rise} -body {
    figs [pg_seq::measure [case pg_seq_ramp.txt]] \
        vout_pg_rise_min_v pg_rises_max pg_rises_long_min pg_rises_en_low
} -match near -result {{0.7875005625 1e-6} {1 0} {1 0} {0 0}}

test pg-12b {VIN ramp, EN tied to VIN: a PG pulse at VIN = 0.9 V is a rise, at VOUT 0.45 V} -body {
    figs [pg_seq::measure [case pg_seq_ramp_mid.txt]] \
        vout_pg_rise_min_v pg_rises_max pg_rises_long_min pg_rises_en_low
} -match near -result {{0.4500005625 1e-6} {2 0} {2 0} {0 0}}

test pg-13 {all zeros: failing (EN never high: no enable to count in)} -body {
    figs [pg_seq::measure [case pg_seq_zeros.txt]] \
        vout_pg_rise_min_v pg_rises_max pg_rises_long_min pg_rises_en_low
} -result {0 1000 0 0}

test pg-14 {a window beyond the data: a bench error} -body {
    list [catch {pg_seq::measure [case pg_seq_never.txt] {fall_window {7e-3 9e-3}}} msg] $msg
} -result {1 {window end 0.009 lies outside the data (0 to 0.008)}}

test pg-cli-1 {command line: repeated hold windows, a fall window} -body {
    set r [run pg_seq.tcl [case pg_seq_brownout.txt] -fall_window 9.5m 13m \
               -hold_window 4m 5m -hold_window 12.5m 13.5m]
    list [lindex $r 0] [lindex $r 1] [form pg_seq.tcl $r]
} -result [list 0 "vout_pg_rise_min_v = 0.820001\npg_rises_max = 2\npg_rises_long_min = 2\npg_rises_en_low = 0\nvout_pg_fall_v = 0.759999\nvout_pg_rerise_v = 0.820001\npg_falls_hold = 0\n" ok]

test pg-cli-2 {command line: a window with one value exits 1} -body {
    lrange [run pg_seq.tcl [case pg_seq_good.txt] -fall_window 1m] 0 1
} -result {1 {}}

# RDY pulses at VIN 0.72 and 1.08 V, high from VIN 1.44 V
test pg-15 {RDY's rises under a VIN level: both pulses under 1.385 V, one under 1.0 V} -body {
    list [figs [pg_seq::measure [case pg_seq_rdy.txt] {rdy_below 1.385}] rdy_rises_low] \
         [figs [pg_seq::measure [case pg_seq_rdy.txt] {rdy_below 1.0}] rdy_rises_low] \
         [figs [pg_seq::measure [case pg_seq_rdy.txt] {rdy_below 1.5}] rdy_rises_low]
} -result {2 1 3}

test pg-16 {-rdy_below on a file without RDY: a bench error} -body {
    list [catch {pg_seq::measure [case pg_seq_ramp.txt] {rdy_below 1.385}} msg] \
        [string match "*column 'rdy' absent*" $msg]
} -result {1 1}

test pg-cli-3 {command line: -rdy_below adds its figure last} -body {
    set r [run pg_seq.tcl [case pg_seq_rdy.txt] -rdy_below 1.385]
    list [lindex $r 0] [lindex [split [string trim [lindex $r 1]] \n] end]
} -result {0 {rdy_rises_low = 2}}

# ---- iq.tcl --------------------------------------------------------------------------------------
# on: 190 -> 210 nA over 4..10 ms, mean 200 nA over 5..9 ms (exact)
# off: 2 + 18 exp(-(t - 10 ms)/1 ms) nA every 10 us; trapezoid error 1e-6 nA: tolerance 1e-4 nA

test iq-1 {current steps: on 200 nA, off mean of the decay, VOUT 0.9 e^-3} -body {
    figs [iq::measure [case iq_steps.txt] {on_window {5e-3 9e-3} off_window {15e-3 16e-3}}] \
        on_na off_na vout_off_v
} -match near -result [list {200.0 1e-6} [list [expr {2 + 18 * (exp(-5) - exp(-6))}] 1e-4] \
                           [list [expr {0.9 * exp(-3)}] 1e-9]]

test iq-2 {the off window alone} -body {
    dict keys [dict get [iq::measure [case iq_steps.txt] {off_window {15e-3 16e-3}}] figures]
} -result {off_na vout_off_v}

test iq-3 {reference stuck at 0.2 V: on and off failing} -body {
    figs [iq::measure [case iq_stuck.txt] {on_window {5e-3 9e-3} off_window {15e-3 16e-3}}] \
        on_na off_na vout_off_v
} -match near -result {{1e6 0} {1e6 0} {1e6 0}}

test iq-3b {reference stuck at 0.2 V, off window alone: dead when EN fell, failing} -body {
    figs [iq::measure [case iq_stuck.txt] {off_window {15e-3 16e-3}}] off_na vout_off_v
} -match near -result {{1e6 0} {1e6 0}}

test iq-4 {an on window that starts while VOUT still rises: failing} -body {
    figs [iq::measure [case iq_steps.txt] {on_window {2e-3 9e-3}}] on_na
} -match near -result {{1e6 0}}

test iq-5 {all zeros: failing} -body {
    figs [iq::measure [case iq_zeros.txt] {on_window {5e-3 9e-3} off_window {15e-3 16e-3}}] \
        on_na off_na vout_off_v
} -match near -result {{1e6 0} {1e6 0} {1e6 0}}

test iq-5b {all zeros, off window alone (EN never fell): failing} -body {
    figs [iq::measure [case iq_zeros.txt] {off_window {15e-3 16e-3}}] off_na vout_off_v
} -match near -result {{1e6 0} {1e6 0}}

test iq-5c {an off window before EN ever rose: failing} -body {
    figs [iq::measure [case iq_steps.txt] {off_window {0.2e-3 0.8e-3}}] off_na vout_off_v
} -match near -result {{1e6 0} {1e6 0}}

test iq-6 {an off window while EN is high: a bench error} -body {
    list [catch {iq::measure [case iq_steps.txt] {off_window {9.5e-3 10.5e-3}}} msg] \
        [string match "*the window must lie where EN is low" $msg]
} -result {1 1}

test iq-7 {no window: a bench error} -body {
    list [catch {iq::measure [case iq_steps.txt] {}} msg] $msg
} -result {1 {give -on_window T1 T2, -off_window T1 T2, -pd_window T1 T2 or several}}

test iq-8 {power-down kick: the highest VOUT after EN falls is the 0.9 V it fell from} -body {
    figs [iq::measure [case iq_steps.txt] {on_window {5e-3 9e-3} pd_window {10e-3 16e-3}}] \
        vout_pd_max_v
} -match near -result {{0.9 1e-9}}

test iq-9 {power-down kick on a stuck reference: failing} -body {
    figs [iq::measure [case iq_stuck.txt] {pd_window {10e-3 16e-3}}] vout_pd_max_v
} -match near -result {{1e6 0}}

test iq-10 {shares of the input current: a quarter and three quarters of 200 nA} -body {
    figs [iq::measure [case iq_shares.txt] {on_window {5e-3 9e-3}}] on_na on_core_na on_reg_na
} -match near -result {{200.0 1e-6} {50.0 1e-6} {150.0 1e-6}}

test iq-11 {shares on a dead circuit: failing} -body {
    figs [iq::measure [case iq_shares.txt] {on_window {2e-3 9e-3}}] on_core_na on_reg_na
} -match near -result {{1e6 0} {1e6 0}}

test iq-12 {shares that miss a tenth of the input current: a bench error} -body {
    list [catch {iq::measure [case iq_shares_short.txt] {on_window {5e-3 9e-3}}} msg] \
        [string match "*add up to 180 nA, the input current is 200 nA" $msg]
} -result {1 1}

test iq-cli-1 {command line: both windows} -body {
    set r [run iq.tcl [case iq_steps.txt] -on_window 5m 9m -off_window 15m 16m -vdd 1.8]
    list [lindex $r 0] [lindex $r 1] [form iq.tcl $r]
} -result [list 0 "on_na = 200\noff_na = 2.07667\nvout_off_v = 0.0448084\n" ok]

test iq-cli-2 {command line: stuck reference, failing values and reasons} -body {
    set r [run iq.tcl [case iq_stuck.txt] -on_window 5m 9m -off_window 15m 16m]
    list [lindex $r 0] [lindex $r 1] [form iq.tcl $r] \
        [llength [split [string trim [lindex $r 2]] \n]]
} -result [list 0 "on_na = 1e+06\noff_na = 1e+06\nvout_off_v = 1e+06\n" ok 2]

test iq-cli-3 {command line: a window beyond the data exits 1} -body {
    lrange [run iq.tcl [case iq_steps.txt] -on_window 5m 17m] 0 1
} -result {1 {}}

# ---- disturb.tcl ---------------------------------------------------------------------------------
# VIN 1.5 V, 1.95 V over 4..5 ms, EN tied to VIN, VREF 0.5 V; extremes at corners (exact)
# pg_bad_us: exact, but a sample on the level counts half a step (disturb_bad's 0.99 V at 6.06
# and 6.14 ms): 165 + 80 - 1 us
# iin: 5 uA over 6..8 ms, 1 uA after, a 10 ns step: mean over 6..10 ms exact to 1e-5 uA

set disturb_all {alive 3.99e-3 steps {4e-3 6e-3} ramps {6e-3 10e-3} pgfalls {3.99e-3 10e-3}
                 peak {5e-3 10e-3} iin {6e-3 10e-3} pgbad {3.99e-3 10e-3}}

test disturb-1 {line steps: extremes, ramp error 10 mV of 0.9 V, no PG fall, mean iin, no PG-bad time} -body {
    figs [disturb::measure [case disturb_good.txt] $disturb_all] \
        vout_min_v vout_max_v ramp_err_pct pg_falls vout_peak_v iin_ua pg_bad_us
} -match near -result [list {0.87 1e-9} {0.92 1e-9} [list [expr {100 * 0.01 / 0.9}] 1e-6] {0 0} \
                           {0.91 1e-9} {3.0 1e-5} {0 1e-9}]

test disturb-2 {brown-out failure: 0.70 V and 1.05 V with PG high (165 + 80 - 2 x 0.5 us), one PG fall} -body {
    figs [disturb::measure [case disturb_bad.txt] $disturb_all] \
        vout_min_v pg_falls vout_peak_v pg_bad_us
} -match near -result {{0.7 1e-9} {1 0} {1.05 1e-9} {244 1e-6}}

test disturb-3 {PG's falling and rising points: VOUT 0.765 V and 0.84 V} -body {
    figs [disturb::measure [case disturb_thr.txt] {alive 2.99e-3 pgfall {3e-3 5.2e-3}
                                                   pgrise {5.2e-3 7.2e-3}}] \
        vout_pg_fall_v vout_pg_rise_v
} -match near -result {{0.765 1e-6} {0.84 1e-6}}

test disturb-4 {no PG edge in the window: failing values} -body {
    figs [disturb::measure [case disturb_good.txt] {alive 3.99e-3 pgfall {3e-3 5.2e-3}
                                                    pgrise {5.2e-3 7.2e-3}}] \
        vout_pg_fall_v vout_pg_rise_v
} -result {1e6 0.0}

test disturb-5 {reference stuck at 0.2 V: every figure failing} -body {
    figs [disturb::measure [case disturb_dead.txt] $disturb_all] \
        vout_min_v vout_max_v ramp_err_pct pg_falls vout_peak_v iin_ua pg_bad_us
} -result {0.0 1000000.0 1000000.0 1000000.0 1000000.0 1000000.0 1000000.0}

test disturb-6 {all zeros: every figure failing} -body {
    figs [disturb::measure [case disturb_zeros.txt] $disturb_all] \
        vout_min_v vout_max_v ramp_err_pct pg_falls vout_peak_v iin_ua pg_bad_us
} -result {0.0 1000000.0 1000000.0 1000000.0 1000000.0 1000000.0 1000000.0}

test disturb-7 {not regulating at the alive time (VOUT ramping): failing} -body {
    figs [disturb::measure [case disturb_thr.txt] {alive 3.99e-3 pgfall {3e-3 5.2e-3}}] \
        vout_pg_fall_v
} -result {1000000.0}

test disturb-8 {no -alive, or no figure asked for: a bench error} -body {
    list [catch {disturb::measure [case disturb_good.txt] {steps {4e-3 6e-3}}} m1] \
         [catch {disturb::measure [case disturb_good.txt] {alive 3.99e-3}} m2] \
         [string match "give -alive*" $m1] [string match "no figure asked for*" $m2]
} -result {1 1 1 1}

# settle: VOUT - F = 0.05 exp(-x/0.1 ms) after the step, F + 0.06 exp(-x/0.2 ms) after the release;
# F the value at the window's end, the band 1 % of F; entry by interpolation on a 1 us grid
proc settle_answer {} {
    set f1 [expr {0.9 - 0.05 * exp(-15.0)}]
    set x1 [expr {-0.1e-3 * log(0.01 * $f1 / 0.05)}]
    set f2 [expr {0.9 - 0.05 * exp(-30.0) + 0.06 * exp(-7.5)}]
    set x2 [expr {-0.2e-3 * log((0.01 * $f2 + 0.06 * exp(-7.5) - 0.05 * exp(-15.0)) / 0.06)}]
    return [list [expr {1e6 * $x1}] [expr {1e6 * $x2}]]
}

test disturb-settle-1 {settling to 1 %: each event alone, then the longer of the two} -body {
    set a [figs [disturb::measure [case disturb_settle.txt] {alive 2.99e-3 settle {{3e-3 4.5e-3}}}] \
               settle_us]
    set b [figs [disturb::measure [case disturb_settle.txt] {alive 2.99e-3 settle {{4.5e-3 6e-3}}}] \
               settle_us]
    set c [figs [disturb::measure [case disturb_settle.txt] \
                     {alive 2.99e-3 settle {{3e-3 4.5e-3} {4.5e-3 6e-3}}}] settle_us]
    concat $a $b $c
} -match near -result [list [list [lindex [settle_answer] 0] 0.05] [list [lindex [settle_answer] 1] 0.05] \
                           [list [lindex [settle_answer] 1] 0.05]]

test disturb-settle-2 {still moving at the window's end, or a dead circuit: failing} -body {
    list [figs [disturb::measure [case disturb_settle.txt] {alive 2.99e-3 settle {{4.5e-3 4.6e-3}}}] \
              settle_us] \
         [figs [disturb::measure [case disturb_dead.txt] {alive 3.99e-3 settle {{4e-3 6e-3}}}] settle_us]
} -result {1000000.0 1000000.0}

test disturb-settle-cli {command line: -settle given twice, the longer printed} -body {
    set r [run disturb.tcl [case disturb_settle.txt] -alive 2.99m -steps 3m 6m -settle 3m 4.5m \
               -settle 4.5m 6m]
    lassign [lindex $r 1] n1 e1 lo n2 e2 hi n3 e3 us
    list [lindex $r 0] $n1 $n2 $n3 [expr {abs($us - [lindex [settle_answer] 1]) < 0.05}] \
        [form disturb.tcl $r]
} -result {0 vout_min_v vout_max_v settle_us 1 ok}

test disturb-cli-1 {command line: figures in order, forms} -body {
    set r [run disturb.tcl [case disturb_good.txt] -alive 3.99m -steps 4m 6m -pgbad 3.99m 10m]
    list [lindex $r 0] [lindex $r 1] [form disturb.tcl $r]
} -result [list 0 "vout_min_v = 0.87\nvout_max_v = 0.92\npg_bad_us = 0\n" ok]

test disturb-cli-2 {command line: dead circuit, failing values with a reason} -body {
    set r [run disturb.tcl [case disturb_dead.txt] -alive 3.99m -steps 4m 6m]
    list [lindex $r 0] [lindex $r 1] [form disturb.tcl $r] \
        [llength [split [string trim [lindex $r 2]] \n]]
} -result [list 0 "vout_min_v = 0\nvout_max_v = 1e+06\n" ok 1]

foreach {i file} {1 missing.txt 2 bad_no_pg.txt 3 bad_text.txt 4 bad_empty.txt} {
    test disturb-cli-refuse-$i "command line: $file exits 1, nothing on stdout" -body {
        lrange [run disturb.tcl [case $file] -alive 1m -steps 1m 2m] 0 1
    } -result {1 {}}
}

test disturb-cli-3 {command line: a window beyond the data exits 1} -body {
    lrange [run disturb.tcl [case disturb_good.txt] -alive 3.99m -steps 4m 12m] 0 1
} -result {1 {}}

# held supply: RDY over 1.0..1.2 ms with 10 ns edges, a sample on each (exact);
# VREF 0.503 V at 5.1 ms after RDY's rise at 5 ms, 0.5 V at the end

set hold_all {alive 8e-3 held {10e-6 4e-3} vrefdip {4e-3 8e-3} vout 8e-3}

test disturb-hold-1 {held supply: RDY never high, VOUT's peak, VREF's excursion, VOUT at the end} -body {
    figs [disturb::measure [case hold_good.txt] $hold_all] \
        rdy_high_us vout_held_max_v vref_dip_mv vout_end_v
} -match near -result {{0 1e-9} {0.03 1e-9} {3 1e-6} {0.9 1e-9}}

test disturb-hold-2 {RDY high for 200 us while held; the excursion counts from the last rise only} -body {
    figs [disturb::measure [case hold_bad.txt] $hold_all] rdy_high_us vout_held_max_v vref_dip_mv
} -match near -result {{200 1e-6} {0.5 1e-9} {3 1e-6}}

test disturb-hold-3 {reference stuck at 0.2 V: every figure failing} -body {
    figs [disturb::measure [case hold_dead.txt] $hold_all] \
        rdy_high_us vout_held_max_v vref_dip_mv vout_end_v
} -result {1000000.0 1000000.0 1000000.0 0.0}

test disturb-hold-4 {RDY low through the window: excursion failing, with a reason} -body {
    set r [disturb::measure [case hold_good.txt] {alive 8e-3 vrefdip {1e-3 4e-3}}]
    list [expr {[dict get $r figures vref_dip_mv] == 1e6}] \
        [string match "*RDY is not high*" [dict get $r notes]]
} -result {1 1}

test disturb-hold-5 {no rdy column: a bench error} -body {
    list [catch {disturb::measure [case disturb_good.txt] {alive 3.99e-3 held {4e-3 6e-3}}} msg] \
        [string match "*rdy*" $msg]
} -result {1 1}

test disturb-hold-cli-1 {command line: held-supply figures in order} -body {
    set r [run disturb.tcl [case hold_good.txt] -alive 8m -held 10u 4m -vrefdip 4m 8m -vout 8m]
    list [lindex $r 0] [lindex $r 1] [form disturb.tcl $r]
} -result [list 0 "rdy_high_us = 0\nvout_held_max_v = 0.03\nvref_dip_mv = 3\nvout_end_v = 0.9\n" ok]

test disturb-hold-cli-2 {command line: an option short of its values exits 1} -body {
    lrange [run disturb.tcl [case hold_good.txt] -alive 8m -held 10u] 0 1
} -result {1 {}}

# ---- startup.tcl ---------------------------------------------------------------------------------
# VREF drifts 0.5 -> 0.501 V over 2..8 ms: at 5.001 ms 0.5 + 0.001 * 3.001/6

test startup-1 {reading at ramp + 5 ms, overshoots of VREF and VOUT} -body {
    figs [startup::measure [case startup_ramp.txt] {t_read 5.001e-3}] vref_v vref_max_v vout_max_v
} -match near -result [list [list [expr {0.5 + 0.001 * 3.001 / 6}] 1e-9] {0.52 1e-9} {0.905 1e-9}]

test startup-2 {t_read beyond the end: a bench error} -body {
    list [catch {startup::measure [case startup_ramp.txt] {t_read 9e-3}} msg] \
        [string match "*t_read 0.009 lies outside the data*" $msg]
} -result {1 1}

test startup-3 {reference stuck at 0.2 V: maxima failing} -body {
    figs [startup::measure [case startup_stuck.txt] {t_read 5.001e-3}] vref_v vref_max_v vout_max_v
} -result {0.2 1000 1000}

test startup-4 {all zeros: failing} -body {
    figs [startup::measure [case startup_zeros.txt] {t_read 5e-3}] vref_v vref_max_v vout_max_v
} -result {0.0 1000 1000}

test startup-5 {VOUT dead at the end: vout_max_v failing, VREF figures kept} -body {
    figs [startup::measure [case startup_novout.txt] {t_read 5.001e-3}] vref_v vref_max_v vout_max_v
} -match near -result [list [list [expr {0.5 + 0.001 * 3.001 / 6}] 1e-9] {0.52 1e-9} {1000 0}]

test startup-cli-1 {command line: t_read from SIGNOFF_RAMP (1u) + 5 ms} -setup {
    set env(SIGNOFF_RAMP) 1u
} -body {
    set r [run startup.tcl [case startup_ramp.txt]]
    list [lindex $r 0] [lindex $r 1] [form startup.tcl $r]
} -cleanup {
    unset env(SIGNOFF_RAMP)
} -result [list 0 "vref_v = 0.5005\nvref_max_v = 0.52\nvout_max_v = 0.905\n" ok]

test startup-cli-2 {command line: no t_read and no SIGNOFF_RAMP exits 1} -body {
    set r [run startup.tcl [case startup_ramp.txt]]
    list [lindex $r 0] [lindex $r 1] [form startup.tcl $r]
} -result {1 {} ok}

# ---- case files from the generator ---------------------------------------------------------------

test cases-1 {make_cases.tcl writes exactly the committed case files} -body {
    set out [file join $tmp cases]
    exec [info nameofexecutable] [file join $cases make_cases.tcl] $out
    set made [lsort [lmap f [glob -directory $out *.txt] {file tail $f}]]
    set kept [lsort [lmap f [glob -directory $cases *.txt] {file tail $f}]]
    set differ {}
    foreach f $made {
        if {$f in $kept} {
            set fh [open [file join $out $f] rb]; set a [read $fh]; close $fh
            set fh [open [file join $cases $f] rb]; set b [read $fh]; close $fh
            if {$a ne $b} {
                lappend differ $f
            }
        }
    }
    list [expr {$made eq $kept}] $differ
} -result {1 {}}

# ---- logic levels below 0.7 V of supply ----------------------------------------------------------

test wave-logic-1.1 {with the supply near 0 V, numerical noise on EN is not a high level} -body {
    set vin {0.0 1e-9 2e-9 1.5 1.5}
    set en  {0.0 3e-9 5e-9 1.5 0.0}
    lmap v [wave::logic $en $vin] {expr {$v > 0}}
} -result {0 0 0 1 0}

test wave-logic-1.2 {half of the supply decides above 0.7 V of supply; 0.3 V of charge at 0.5 V is low} -body {
    lmap v [wave::logic {0.3 0.4 0.45 0.8} {0.5 0.75 0.75 1.5}] {expr {$v > 0}}
} -result {0 1 1 1}

# ---- summary -------------------------------------------------------------------------------------
# last line read by tests/run.sh; exit 1 if any case failed

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
file delete -force $tmp
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
