# ==================================================================================================
# wave.tcl  waveform library of the measurement scripts
# ==================================================================================================

package require Tcl 8.6

namespace eval wave {
    # decimal as ngspice prints it: no nan, inf, hex or octal
    variable number           {[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}
    variable slack            1e-9   ;# window ends against the file's span (printed digits)
    # supply under which every CMOS signal is low (wave::logic): about one threshold; nodes left
    # floating by a power cycle keep about 0.3 V; the design review's brown-outs start at 1.0 V
    variable logic_min_supply 0.7
}

# ---- reading -------------------------------------------------------------------------------------
# a wrdata file (wr_singlescale, wr_vecnames): a line of names, then numbers, the scale first;
# want: names required, the first the scale; returns a dict: file, names, rows, data;
# a second column of one name (an AC vector's imaginary part): NAME#im
proc wave::load {path {want {}}} {
    variable number
    if {![file exists $path]} {
        error "$path: no such file"
    }
    if {[file isdirectory $path]} {
        error "$path: is a folder, not a data file"
    }
    if {[catch {open $path r} fh]} {
        error "$path: cannot be read: $fh"
    }
    set text [::read $fh]
    close $fh
    if {[string trim $text] eq ""} {
        error "$path: empty file"
    }
    set lines [split $text \n]

    # names: the first non-blank line
    set at 0
    while {[string trim [lindex $lines $at]] eq ""} {
        incr at
    }
    set head [regexp -all -inline {\S+} [lindex $lines $at]]
    foreach field $head {
        if {[regexp "^$number\$" $field]} {
            error "$path: no header: line [expr {$at + 1}] holds numbers, not the\
                   names that wr_vecnames writes"
        }
    }
    set names {}
    foreach field $head {
        if {$field ni $names} {
            lappend names $field
        } elseif {"$field#im" ni $names} {
            lappend names "$field#im"
        } else {
            error "$path: column '$field' appears more than twice in the header"
        }
    }
    set ncol [llength $names]

    # rows: numbers only, as many as names
    set rowre "^\\s*(?:$number\\s+)*$number\\s*\$"
    set rows {}
    set lineno $at
    foreach line [lrange $lines [expr {$at + 1}] end] {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp $rowre $line]} {
            # only numbers and blanks: the line is a proper list
            set fields $line
        } else {
            set fields [regexp -all -inline {\S+} $line]
            set i 0
            foreach field $fields {
                if {![regexp "^$number\$" $field]} {
                    set col [expr {$i < $ncol ? "column '[lindex $names $i]'" : "beyond the header"}]
                    error "$path: line [expr {$lineno + 1}]: non-numeric field '$field' ($col)"
                }
                incr i
            }
        }
        if {[llength $fields] != $ncol} {
            error "$path: line [expr {$lineno + 1}]: [llength $fields] fields, the header names $ncol"
        }
        # scan, so that a field such as 010 reads as ten, never as octal
        set values [lmap field $fields {scan $field %g}]
        # a three-digit exponent may scan to Inf
        if {[regexp {[eE]\+?[0-9]{3}} $line]} {
            foreach v $values field $fields {
                if {abs($v) > 1.7976931348623157e308} {
                    error "$path: line [expr {$lineno + 1}]: field '$field' is not finite"
                }
            }
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        error "$path: [llength $rows] row(s) of numbers, at least 2 are needed"
    }

    set data [dict create]
    for {set i 0} {$i < $ncol} {incr i} {
        dict set data [lindex $names $i] [lmap r $rows {lindex $r $i}]
    }

    # scale: may repeat a point (ngspice breakpoint), never goes back
    set scale [lindex $names 0]
    set xs [dict get $data $scale]
    set prev [lindex $xs 0]
    set i 0
    foreach x $xs {
        if {$x < $prev} {
            error "$path: scale '$scale' decreases at row [expr {$i + 1}] of the numbers\
                   ($prev then $x)"
        }
        set prev $x
        incr i
    }
    if {[lindex $xs end] == [lindex $xs 0]} {
        error "$path: scale '$scale' does not advance (every row at [lindex $xs 0])"
    }

    if {[llength $want] && [lindex $want 0] ne $scale} {
        error "$path: the scale (first column) is '$scale', '[lindex $want 0]' was expected"
    }
    foreach name $want {
        if {$name ni $names} {
            error "$path: column '$name' absent (the file has: [join $names {, }])"
        }
    }
    return [dict create file $path names $names rows [llength $rows] data $data]
}

# one column of a loaded file
proc wave::col {w name} {
    if {![dict exists $w data $name]} {
        error "[dict get $w file]: column '$name' absent"
    }
    return [dict get $w data $name]
}

# ---- numbers and arithmetic on whole waveforms ---------------------------------------------------
# a SPICE number: 5m, 1u, 1.8, 2meg, 10ms (letters after the factor: a unit, ignored)
proc wave::number {text} {
    variable number
    set t [string tolower [string trim $text]]
    if {![regexp "^($number)(meg|mil|\[fpnumkgt\])?(\[a-z\]*)\$" $t -> mant suffix unit]} {
        error "'$text' is not a number"
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3
                         meg 1e6 g 1e9 t 1e12 mil 25.4e-6} $suffix]
    return [expr {[scan $mant %g] * $scale}]
}

# ys - k * zs, sample by sample
proc wave::minus {ys zs {k 1.0}} {
    if {[llength $ys] != [llength $zs]} {
        error "waveforms of different lengths"
    }
    return [lmap y $ys z $zs {expr {$y - $k * $z}}]
}

# a figure as printed in `name = number`
proc wave::fmt {value} {
    return [format %.6g $value]
}

# ---- values at a point and over a window ---------------------------------------------------------
# t clamped to the span when outside by no more than the printed digits explain; else an error
proc wave::inspan {xs t {what time}} {
    variable slack
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    set eps [expr {$slack * ($x1 - $x0)}]
    if {$t < $x0 - $eps || $t > $x1 + $eps} {
        error "$what [fmt $t] lies outside the data ([fmt $x0] to [fmt $x1])"
    }
    return [expr {min(max($t, $x0), $x1)}]
}

# index of the last sample with x <= t (t within the span)
proc wave::locate {xs t} {
    set lo 0
    set hi [expr {[llength $xs] - 1}]
    if {$t >= [lindex $xs $hi]} {
        return $hi
    }
    # invariant: xs(lo) <= t < xs(hi)
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $xs $mid] <= $t} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return $lo
}

# value at t, linear between samples; the later sample at a repeated point (breakpoint)
proc wave::at {xs ys t} {
    set t [inspan $xs $t]
    set i [locate $xs $t]
    if {$i == [llength $xs] - 1} {
        return [lindex $ys $i]
    }
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys $i+1]
    return [expr {$y0 + ($t - $x0) * ($y1 - $y0) / double($x1 - $x0)}]
}

# the part t1..t2: interpolated ends and the samples between, as xs ys
proc wave::window {xs ys t1 t2} {
    set t1 [inspan $xs $t1 "window start"]
    set t2 [inspan $xs $t2 "window end"]
    if {!($t2 > $t1)} {
        error "window $t1 to $t2 is empty"
    }
    set wx [list $t1]
    set wy [list [at $xs $ys $t1]]
    for {set i [expr {[locate $xs $t1] + 1}]} {$i < [llength $xs]} {incr i} {
        set x [lindex $xs $i]
        if {$x >= $t2} {
            break
        }
        lappend wx $x
        lappend wy [lindex $ys $i]
    }
    lappend wx $t2
    lappend wy [at $xs $ys $t2]
    return [list $wx $wy]
}

# min and max, over the window t1..t2 if given
proc wave::minmax {xs ys {t1 {}} {t2 {}}} {
    if {$t1 ne ""} {
        lassign [window $xs $ys $t1 $t2] xs ys
    }
    set lo [lindex $ys 0]
    set hi $lo
    foreach y $ys {
        if {$y < $lo} {set lo $y}
        if {$y > $hi} {set hi $y}
    }
    return [list $lo $hi]
}

# trapezoidal integral over t1..t2, else the whole span
proc wave::integral {xs ys {t1 {}} {t2 {}}} {
    if {$t1 ne ""} {
        lassign [window $xs $ys $t1 $t2] xs ys
    }
    set sum 0.0
    set xp [lindex $xs 0]
    set yp [lindex $ys 0]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        set sum [expr {$sum + 0.5 * ($x - $xp) * ($y + $yp)}]
        set xp $x
        set yp $y
    }
    return $sum
}

# trapezoidal mean over t1..t2
proc wave::mean {xs ys t1 t2} {
    set t1 [inspan $xs $t1 "window start"]
    set t2 [inspan $xs $t2 "window end"]
    return [expr {[integral $xs $ys $t1 $t2] / ($t2 - $t1)}]
}

# ---- crossings and logic -------------------------------------------------------------------------
# times at which ys crosses level, interpolated; dir rise, fall or either
# a sample exactly at the level counts as below (above: y > level)
proc wave::crossings {xs ys level {dir either}} {
    set out {}
    foreach edge [edges $xs $ys $level] {
        lassign $edge t sense
        if {$dir eq "either" || ($dir eq "rise" && $sense > 0) || ($dir eq "fall" && $sense < 0)} {
            lappend out $t
        }
    }
    return $out
}

# as crossings, as pairs: time +1 (rising) or time -1 (falling)
proc wave::edges {xs ys level} {
    set out {}
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    set above [expr {$y0 > $level}]
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        set now [expr {$y > $level}]
        if {$now != $above} {
            set t [expr {$x == $x0 ? $x0 : $x0 + ($level - $y0) * ($x - $x0) / double($y - $y0)}]
            lappend out [list $t [expr {$now ? 1 : -1}]]
            set above $now
        }
        set x0 $x
        set y0 $y
    }
    return $out
}

# intervals start end in which ys > level, open at either end of the data
proc wave::high_intervals {xs ys {level 0.0}} {
    set out {}
    set start [expr {[lindex $ys 0] > $level ? [lindex $xs 0] : ""}]
    foreach edge [edges $xs $ys $level] {
        lassign $edge t sense
        if {$sense > 0} {
            set start $t
        } else {
            lappend out [list $start $t]
            set start ""
        }
    }
    if {$start ne ""} {
        lappend out [list $start [lindex $xs end]]
    }
    return $out
}

# CMOS signal against half its supply at each sample: > 0 where high
# low below logic_min_supply: with both at 0 V, numerical noise would make a signal high at random
proc wave::logic {sig supply} {
    variable logic_min_supply
    if {[llength $sig] != [llength $supply]} {
        error "waveforms of different lengths"
    }
    return [lmap y $sig z $supply {expr {min($y - 0.5 * $z, $z - $logic_min_supply)}}]
}

# ---- settling ------------------------------------------------------------------------------------
# whether cond holds at sample i; cond: band ys lo hi (lo <= y <= hi) or above ys level (y > level)
proc wave::holds {cond i} {
    set y [lindex $cond 1 $i]
    switch -- [lindex $cond 0] {
        band    { return [expr {$y >= [lindex $cond 2] && $y <= [lindex $cond 3]}] }
        above   { return [expr {$y > [lindex $cond 2]}] }
        default { error "unknown condition '[lindex $cond 0]'" }
    }
}

# time at which cond comes true between samples i-1 (false) and i (true)
proc wave::entry_time {xs cond i} {
    set x0 [lindex $xs $i-1]
    set x1 [lindex $xs $i]
    set y0 [lindex $cond 1 $i-1]
    set y1 [lindex $cond 1 $i]
    switch -- [lindex $cond 0] {
        band  { set level [expr {$y0 < [lindex $cond 2] ? [lindex $cond 2] : [lindex $cond 3]}] }
        above { set level [lindex $cond 2] }
    }
    if {$x1 == $x0} {
        return $x0
    }
    return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / double($y1 - $y0)}]
}

# last entry into all conds holding to the end: interpolated on the last to come true;
# the first scale point if they hold throughout; "" if not all hold at the last sample
proc wave::last_entry {xs conds} {
    set n [llength $xs]
    set k $n
    while {$k > 0} {
        set ok 1
        foreach cond $conds {
            if {![holds $cond [expr {$k - 1}]]} {
                set ok 0
                break
            }
        }
        if {!$ok} {
            break
        }
        incr k -1
    }
    if {$k == $n} {
        return ""
    }
    if {$k == 0} {
        return [lindex $xs 0]
    }
    set t [lindex $xs $k-1]
    foreach cond $conds {
        if {![holds $cond [expr {$k - 1}]]} {
            set t [expr {max($t, [entry_time $xs $cond $k])}]
        }
    }
    return $t
}

# last entry of ys into the band lo..hi (as last_entry)
proc wave::band_entry {xs ys lo hi} {
    return [last_entry $xs [list [list band $ys $lo $hi]]]
}

# ---- command line --------------------------------------------------------------------------------
# a script's arguments: ?FILE? (default $SIGNOFF_DIR/NAME.txt), then options;
# spec: option -> count of values; repeat: options allowed again (a list of value lists);
# words: options not SPICE numbers; returns a dict: file and each option without its dash
proc wave::cli_args {argv name spec {repeat {}} {words {}}} {
    global env
    set file ""
    if {[llength $argv] && ![string match -* [lindex $argv 0]]} {
        set file [lindex $argv 0]
        set argv [lrange $argv 1 end]
    }
    set opts [dict create]
    while {[llength $argv]} {
        set argv [lassign $argv opt]
        if {![dict exists $spec $opt]} {
            set known [join [dict keys $spec] {, }]
            error "unknown option '$opt' (options: [expr {$known eq "" ? "none" : $known}])"
        }
        set count [dict get $spec $opt]
        if {[llength $argv] < $count} {
            error "option $opt takes $count value(s)"
        }
        set values [lrange $argv 0 $count-1]
        set argv [lrange $argv $count end]
        if {$opt ni $words} {
            set values [lmap v $values {
                if {[catch {number $v} num]} {
                    error "option $opt: $num"
                }
                set num
            }]
        }
        set key [string range $opt 1 end]
        if {$count == 1} {
            set values [lindex $values 0]
        }
        if {$opt in $repeat} {
            dict lappend opts $key $values
        } elseif {[dict exists $opts $key]} {
            error "option $opt given twice"
        } else {
            dict set opts $key $values
        }
    }
    if {$file eq ""} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            error "no data file given and SIGNOFF_DIR is not set"
        }
        set file [file join $env(SIGNOFF_DIR) $name.txt]
    }
    dict set opts file $file
    return $opts
}

# a SPICE number from environment variable var, "" if unset
proc wave::env_number {var} {
    global env
    if {![info exists env($var)] || [string trim $env($var)] eq ""} {
        return ""
    }
    if {[catch {number $env($var)} value]} {
        error "environment variable $var: $value"
    }
    return $value
}

# a script's command line, body giving a measure result: figures to stdout as `name = number`,
# notes and errors to stderr led by the script's name (signoff reads both in one log); error: exit 1
proc wave::main {script body} {
    if {[catch {uplevel 1 $body} result]} {
        puts stderr "$script: error: [string map {\n { }} $result]"
        exit 1
    }
    foreach note [dict get $result notes] {
        puts stderr "$script: [string map {\n { }} $note]"
    }
    dict for {name value} [dict get $result figures] {
        puts "$name = [fmt $value]"
    }
    exit 0
}
