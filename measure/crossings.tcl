# ==================================================================================================
# crossings.tcl  table of the crossing runs
# ==================================================================================================

package require Tcl 8.6
package require csv

namespace eval crossings {}

proc crossings::fail {msg} {
    puts stderr "crossings: $msg"
    exit 1
}

# ---- reading -------------------------------------------------------------------------------------
# values.csv of signoff: row,where,value,unit,netlist
proc crossings::read_values {path} {
    if {![file readable $path]} { error "$path: no such file" }
    set f [open $path r]; set lines [split [string trim [read $f]] \n]; close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: not a values.csv of signoff (header [lindex $lines 0])"
    }
    set out {}
    foreach line [lrange $lines 1 end] {
        set f [csv::split $line]
        if {[llength $f] != 5} { error "$path: garbled line: $line" }
        lassign $f row where value unit netlist
        if {![string is double -strict $value]} { error "$path: no number in: $line" }
        lappend out [list $row [string trimright [lindex [split $where] 0] ,] $value $unit $netlist]
    }
    if {![llength $out]} { error "$path: no values" }
    return $out
}

# ---- table ---------------------------------------------------------------------------------------
# each row against each corner: least .. greatest over its parameter sweep and samples
proc crossings::table {values} {
    set rows {}; set corners {}
    foreach v $values {
        lassign $v row corner value unit netlist
        if {$row ni $rows} { lappend rows $row }
        if {$corner ni $corners} { lappend corners $corner }
        dict set units $row $unit
        dict set nets $row $netlist
        dict lappend cell $row,$corner $value
    }
    set out "| row | unit | netlist | [join $corners { | }] |\n"
    append out "|---|---|---|[string repeat ---| [llength $corners]]\n"
    foreach row $rows {
        set line "| $row | [dict get $units $row] | [dict get $nets $row] |"
        foreach c $corners {
            if {![dict exists $cell $row,$c]} { append line " - |"; continue }
            set vs [lsort -real [dict get $cell $row,$c]]
            set lo [format %.4g [lindex $vs 0]]; set hi [format %.4g [lindex $vs end]]
            append line [expr {$lo eq $hi ? " $lo |" : " $lo .. $hi |"}]
        }
        append out $line\n
    }
    return $out
}

# ---- command line --------------------------------------------------------------------------------
# tclsh measure/crossings.tcl OUT.md VALUES.csv ?VALUES.csv ...?
proc crossings::main {argv} {
    if {[llength $argv] < 2} { fail "usage: crossings.tcl OUT.md VALUES.csv ?VALUES.csv ...?" }
    set values {}
    foreach p [lrange $argv 1 end] {
        if {[catch {read_values $p} got]} { fail $got }
        lappend values {*}$got
    }
    set f [open [lindex $argv 0] w]
    puts -nonewline $f [table $values]
    close $f
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    crossings::main $::argv
}
