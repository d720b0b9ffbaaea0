#!/usr/bin/env tclsh
# ==================================================================================================
# vref_temp.tcl  VREF spread over 0-70 C, resistor tempco restored (R6)
# ==================================================================================================
source [file join [file dirname [file normalize [info script]]] ngrun.tcl]

namespace eval vref_temp {
    variable temps {0 17.5 35 52.5 70}
    variable tc2   2.7e-6           ;# the kit's, model resbody
    variable line_re {^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{\s*([-0-9.eE+]+)\s*\+\s*corner_factor\s*\*\s*([-0-9.eE+]+)\s*\}(.*)$}
}

ngrun::use vref_temp vref_temp
interp alias {} ::vref_temp::run_deck {} ::ngrun::run

# The value of `.param NAME=VALUE` in a header, or the default.
proc vref_temp::header_param {text name default} {
    if {[regexp -line -nocase "^\\.param\\s+${name}\\s*=\\s*(\[-0-9.eE+\]+)\\s*$" $text -> v]} { return $v }
    return $default
}

# Copy the header into dir with the xhigh sheet resistance made a plain number (its corner value):
# ngspice drops res_xhigh_po's temperature coefficient (its body is a behavioural resistor).
# Returns {header_path rs_value}.
proc vref_temp::plain_header {header dir} {
    variable line_re
    set text [slurp $header]
    if {![regexp -line {^\.include\s+(\S*parameters_res_\w+\.spice)\s*$} $text -> respath]} {
        error "no include of continuous/parameters_res_*.spice in $header"
    }
    if {[header_param $text MC_PR_SWITCH 0] != 0} {
        error "MC_PR_SWITCH is on in $header: the process draw of the sheet resistance is not handled"
    }
    set cf [header_param $text corner_factor 1]
    set out {}
    set found 0
    foreach line [split [slurp $respath] \n] {
        if {[regexp $line_re $line -> base delta rest]} {
            set rs [expr {$base + $cf * $delta}]
            lappend out ".param sw_sky130_fd_pr__res_xhigh_po_rs = $rs"
            incr found
        } else {
            lappend out $line
        }
    }
    if {$found != 1} { error "expected one xhigh sheet-resistance line in $respath, found $found" }
    set local [file join $dir parameters_res_plain.spice]
    set f [open $local w]; puts $f [join $out \n]; close $f
    set hdr [file join $dir header_plain.spice]
    set f [open $hdr w]
    puts -nonewline $f [string map [list $respath $local] $text]
    close $f
    return [list $hdr $rs]
}

# The sheet resistance that gives the kit's resistance at temperature t.
proc vref_temp::rs_at {rs t} {
    variable tc2
    set tc1 [expr {-1.47e-3 - 5e-7 * $rs}]   ;# the kit's, model resbody
    set dt [expr {$t - 25.0}]
    return [expr {$rs * (1.0 + $tc1 * $dt + $tc2 * $dt * $dt)}]
}

# A copy of the netlist with bgr_startup's kick NMOS replaced by an ideal switch on its gate.
proc vref_temp::nokick_netlist {netlist dir} {
    set out {}
    set in 0
    set found 0
    foreach line [split [slurp $netlist] \n] {
        if {[regexp -nocase {^\.subckt\s+bgr_startup\s} $line]} { set in 1 }
        if {$in && [regexp -nocase {^\.ends} $line]} { set in 0 }
        if {$in && [regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8\s} $line -> d g s b]
            && [string equal -nocase $g K]
            && [lsort [string tolower [list $d $s]]] eq {kd va}} {
            lappend out "* kick NMOS replaced (vref_kick): $line" "SNK_IDEAL $d $s $g $b kick_sw"
            incr found
            continue
        }
        lappend out $line
    }
    if {$found != 1} { error "expected one kick NMOS (gate K, VA to KD) in bgr_startup of $netlist, found $found" }
    set path [file join $dir cells_nokick.spice]
    set f [open $path w]; puts $f [join $out \n]; close $f
    return $path
}

# mode spread: corrected and plain rows into spread.txt; corrected: "temp vref" rows into out;
# kick: as corrected, with the kick switch's model; at_temps: the temperatures, else temps
proc vref_temp::deck {hdr netlist rs {mode spread} {out spread.txt} {at_temps {}}} {
    variable temps
    if {![llength $at_temps]} { set at_temps $temps }
    set root [pwd]
    # bandgap alone, enabled through 1 kOhm, bias copies into NMOS diodes like the stages they feed
    set lines [list "* vref_temp: bandgap alone, kit resistor temperature coefficient restored" \
        ".include $hdr" ".include $netlist" ".include $root/spice/bgr.spice" \
        "Vsup VSUP 0 {vdd}" "Rsup VSUP VIN 10" \
        "Veni ENS 0 pwl(0 0 10u 0 10.01u {vdd})" "Reni ENS ENI 1k" \
        "Venb ENBS 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)" "Renb ENBS EN_B 1k" \
        "Xbgr VIN 0 ENI EN_B VREF IB_EA IB_PG REF_OK bgr" \
        "XDEA IB_EA IB_EA 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "XDPG IB_PG IB_PG 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "Cref VREF 0 1p" \
        ".control" "set num_threads=1"]
    # each temperature from a power-up (uic): a Newton operating point blew up in one mismatch
    # sample (design review C4); alterparam and reset keep the sample's mismatch draw
    if {$mode in {kick corrected}} {
        if {$mode eq "kick"} {
            set lines [linsert $lines 4 ".model kick_sw sw vt=0.6 vh=0.1 ron=1e5 roff=1e16"]
        }
        lappend lines "echo > $out"
        foreach t $at_temps {
            lappend lines "alterparam sw_sky130_fd_pr__res_xhigh_po_rs = [rs_at $rs $t]" "reset" \
                "option temp=$t" "tran 20u 4m uic" "meas tran vcor find v(vref) at=4m" \
                "echo $t \$&vcor >> $out"
        }
        lappend lines ".endc" ".end"
        return [join $lines \n]
    }
    lappend lines "echo temp vref vref_raw > spread.txt"
    foreach t $at_temps {
        set rc [rs_at $rs $t]
        lappend lines "alterparam sw_sky130_fd_pr__res_xhigh_po_rs = $rc" "reset" "option temp=$t" \
            "tran 20u 4m uic" "meas tran vcor find v(vref) at=4m" "set vcors = \$&vcor" \
            "alterparam sw_sky130_fd_pr__res_xhigh_po_rs = $rs" "reset" "option temp=$t" \
            "tran 20u 4m uic" "meas tran vraw find v(vref) at=4m" \
            "echo $t \$vcors \$&vraw >> spread.txt"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The "temp value" rows of a file written by a kick deck, as a dict temp -> value.
proc vref_temp::rows {path} {
    set d [dict create]
    foreach line [split [slurp $path] \n] {
        if {[llength $line] == 2 && [string is double -strict [lindex $line 0]]} {
            dict set d [lindex $line 0] [lindex $line 1]
        }
    }
    return $d
}

# -kick (bench vref_kick, design review R1): the corrected run as drawn and with bgr_startup's kick
# NMOS an ideal switch on K: the same start-up, no device leakage once K is grounded
proc vref_temp::kick_main {dir hdr rs} {
    global env
    variable temps
    if {[catch {nokick_netlist $env(SIGNOFF_NETLIST) $dir} nk]} { fail $nk }
    run_deck $dir kick_with [deck $hdr $env(SIGNOFF_NETLIST) $rs kick kick_with.txt]
    run_deck $dir kick_without [deck $hdr $nk $rs kick kick_without.txt]
    set a [rows [file join $dir kick_with.txt]]
    set b [rows [file join $dir kick_without.txt]]
    set lines [list "temp vref vref_nokick"]
    foreach t $temps {
        if {![dict exists $a $t] || ![dict exists $b $t]} { fail "no VREF at $t C in the kick runs" }
        lappend lines "$t [dict get $a $t] [dict get $b $t]"
    }
    set f [open [file join $dir kick.txt] w]; puts $f [join $lines \n]; close $f
    set here [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {exec tclsh [file join $here measure spread.tcl] [file join $dir kick.txt] -kick 2>@ stderr} out]} {
        fail "measure/spread.tcl: $out"
    }
    puts $out
}

proc vref_temp::main {argv} {
    global env
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($v)] || $env($v) eq ""} { fail "$v is not set (run me from signoff)" }
    }
    if {$argv ni {{} -kick}} { fail "unknown arguments '$argv' (usage: vref_temp.tcl ?-kick?)" }
    set dir $env(SIGNOFF_DIR)
    if {[catch {plain_header $env(SIGNOFF_HEADER) $dir} got]} { fail $got }
    lassign $got hdr rs
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $f
    if {$argv eq "-kick"} {
        kick_main $dir $hdr $rs
        return
    }
    set here [pwd]
    run_deck $dir vref_temp [deck $hdr $env(SIGNOFF_NETLIST) $rs]
    set rows [llength [lsearch -all -regexp [split [slurp [file join $dir spread.txt]] \n] {^\s*[-0-9]}]]
    if {$rows != 5} { fail "spread.txt has $rows temperature rows, not 5" }
    puts "rs_plain = $rs"
    if {[catch {exec tclsh [file join $here measure spread.tcl] [file join $dir spread.txt] 2>@ stderr} out]} {
        fail "measure/spread.tcl: $out"
    }
    puts $out
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    vref_temp::main $::argv
}
