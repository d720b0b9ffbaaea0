# ==================================================================================================
# duty.test  measure/duty.tcl on known-answer waveforms
# ==================================================================================================
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure duty.tcl]
set dir [makeDirectory duty_cases]

# ---- waveform: N periods of P s, EN high for ON s from each start + 100 us -----------------------
# VOUT rises linearly to 0.9 V in 0.5 ms after EN, PG rises 0.8 ms after EN (wake 0.8 ms; 3 ms in
# the windows listed in pg_late);
# isup 200 nA on, 2 nA off (mean over a period: (200*ON + 2*(P-ON))/P)
proc wave_case {name n p on args} {
    set o [dict merge {pg_late {} pg_stuck {} pg_never {} vdd 1.8} $args]
    set vdd [dict get $o vdd]
    set rows [list "time vin en vout pg isup"]
    set ts {}
    for {set k 0} {$k < $n} {incr k} {
        set r [expr {$k * $p + 100e-6}]
        set f [expr {$r + $on}]
        set tpg [expr {$k in [dict get $o pg_late] ? 3e-3 : 0.8e-3}]
        foreach dt [list 0 -1e-9 1e-9 0.25e-3 0.5e-3 [expr {$tpg - 1e-9}] $tpg] { lappend ts [expr {$r + $dt}] }
        foreach dt {-1e-6 0 1e-9 10e-6 0.5e-3} { lappend ts [expr {$f + $dt}] }
        lappend ts [expr {$r + 0.5 * $p}] [expr {$r + $p - 2e-9}]
    }
    lappend ts 0 [expr {$n * $p + 50e-6}]
    set ts [lsort -real -unique $ts]
    foreach t $ts {
        set k [expr {int(floor(($t - 100e-6) / $p))}]
        set r [expr {$k * $p + 100e-6}]
        set f [expr {$r + $on}]
        set en [expr {$t >= $r && $t <= $f && $k >= 0 && $k < $n}]
        set tpg [expr {$k in [dict get $o pg_late] ? 3e-3 : 0.8e-3}]
        if {$en} {
            set vout [expr {min(0.9, 0.9 * ($t - $r) / 0.5e-3)}]
            set pg [expr {($t - $r >= $tpg - 1e-12) ? $vdd : 0.0}]
            if {$k in [dict get $o pg_never]} { set pg 0.0 }
            set isup 200e-9
        } else {
            set vout 0.0
            set pg [expr {$k in [dict get $o pg_stuck] && $t > $f ? $vdd : 0.0}]
            set isup 2e-9
        }
        lappend rows "$t $vdd [expr {$en ? $vdd : 0.0}] $vout $pg $isup"
    }
    set path [file join $::dir $name]
    set f [open $path w]; puts $f [join $rows \n]; close $f
    return $path
}

proc fig {res name} { return [format %.4g [dict get $res figures $name]] }

test duty-1.1 {three periods: cycles, wake-up, VOUT, no PG fault} -body {
    set r [duty::measure [wave_case a.txt 3 0.5 5e-3] {vdd 1.8}]
    list [fig $r cycles] [fig $r wake_ms_min] [fig $r wake_ms_max] [fig $r vout_end_min_v] [fig $r pg_bad]
} -result {3 0.8 0.8 0.9 0}

test duty-1.2 {mean input current over whole periods} -body {
    set r [duty::measure [wave_case b.txt 3 0.5 5e-3] {vdd 1.8}]
    list [fig $r iin_mean_na] [fig $r iin_off_na]
} -result {3.98 2}

test duty-1.3 {PG late in one window gives the later wake-up} -body {
    set r [duty::measure [wave_case c.txt 3 0.5 5e-3 pg_late 1] {vdd 1.8}]
    list [fig $r wake_ms_min] [fig $r wake_ms_max]
} -result {0.8 3}

test duty-1.4 {PG high in an off-window is counted} -body {
    set r [duty::measure [wave_case d.txt 3 0.5 5e-3 pg_stuck 1] {vdd 1.8}]
    fig $r pg_bad
} -result 1

test duty-1.5 {PG never high in a window: wake-up 1000} -body {
    set r [duty::measure [wave_case e.txt 2 0.5 5e-3 pg_never 0] {vdd 1.8}]
    list [fig $r wake_ms_max] [fig $r pg_bad]
} -result {1000 1}

test duty-2.1 {missing file} -body {
    duty::measure [file join $dir none.txt] {vdd 1.8}
} -returnCodes error -match glob -result {*no such file}

test duty-2.2 {garbled file} -body {
    set path [file join $dir g.txt]
    set f [open $path w]; puts $f "time vin en vout pg isup\n0 1.8 0 0 0 1e-9\n1e-3 1.8 x 0 0 1e-9"; close $f
    duty::measure $path {vdd 1.8}
} -returnCodes error -match glob -result {*non-numeric field 'x'*}

test duty-2.3 {EN never rises} -body {
    set path [file join $dir n.txt]
    set f [open $path w]; puts $f "time vin en vout pg isup\n0 1.8 0 0 0 1e-9\n1e-3 1.8 0 0 0 1e-9"; close $f
    duty::measure $path {vdd 1.8}
} -returnCodes error -match glob -result {*EN never rises}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "duty: $passed passed, $failed failed"
exit [expr {$failed > 0}]
