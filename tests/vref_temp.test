# ==================================================================================================
# vref_temp.test  resistor temperature correction and kick switch of vref_temp.tcl
# ==================================================================================================
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches vref_temp.tcl]

# ---- resistor temperature correction (design review R6) ------------------------------------------
# the kit under PDK_ROOT, else /opt/pdk; ngspice on the path
proc kit {} {
    if {[info exists ::env(PDK_ROOT)]} { return $::env(PDK_ROOT) }
    return /opt/pdk
}

# header as the sign-off tool writes one for the typical corner (the kit's combined library)
proc write_header {dir} {
    set c [file join [kit] sky130A libs.tech combined]
    set lines {".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"}
    foreach f {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
               models_bjt models_diodes models_resistors models_capacitors} {
        lappend lines ".include $c/continuous/$f.spice"
    }
    foreach f {corners/tt.spice corners/tt/specialized_cells.spice
               rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice} {
        lappend lines ".include $c/$f"
    }
    lappend lines ".temp 27" ".param vdd=1.8"
    set path [file join $dir header.spice]
    set f [open $path w]; puts $f [join $lines \n]; close $f
    return $path
}

# one 100 um x 0.35 um res_xhigh_po at 1 uA, its resistance in volts: rows T, R corrected, R plain
proc run_resistor {dir temps} {
    lassign [vref_temp::plain_header [write_header $dir] $dir] hdr rs
    set lines [list "* one resistor" ".include $hdr" "I1 0 a 1u" \
        "XR a 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=100" ".control" "set num_threads=1" \
        "echo > r.txt"]
    foreach t $temps {
        lappend lines "alterparam sw_sky130_fd_pr__res_xhigh_po_rs = [vref_temp::rs_at $rs $t]" \
            "reset" "option temp=$t" "op" "let rc = v(a)/1u" "set rcs = \$&rc" \
            "alterparam sw_sky130_fd_pr__res_xhigh_po_rs = $rs" "reset" "option temp=$t" "op" \
            "let rp = v(a)/1u" "echo $t \$rcs \$&rp >> r.txt"
    }
    lappend lines ".endc" ".end"
    set f [open [file join $dir r.sp] w]; puts $f [join $lines \n]; close $f
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $f
    set here [pwd]; cd $dir
    set st [catch {exec ngspice -b r.sp > r.log 2>@1} err]
    cd $here
    if {$st} { error "ngspice failed: $err" }
    set out {}
    set f [open [file join $dir r.txt]]
    foreach line [split [read $f] \n] {
        if {[llength $line] == 3} { lappend out $line }
    }
    close $f
    return $out
}

# work in a scratch folder outside the project
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] stavreg-tests-[pid]]
file mkdir [temporaryDirectory]
set dir [makeDirectory vref_temp_case]
set rows [run_resistor $dir {0 27 70}]
puts "resistor readings (T, corrected, plain): $rows"

# as ngspice has it, the kit's temperature coefficient is lost
test vref_temp-1.1 {as ngspice has it, the resistor reads the same at 0, 27 and 70 C (within 0.01 %: the heads keep their own coefficient)} -body {
    set r27 [lindex $rows 1 2]
    set bad {}
    foreach row $rows {
        if {abs(double([lindex $row 2]) / $r27 - 1.0) > 1e-4} { lappend bad $row }
    }
    list [llength $rows] [expr {abs(double($r27) / 737.4e3 - 1.0) < 0.002}] $bad
} -result {3 1 {}}

test vref_temp-1.2 {corrected, it follows the kit's coefficient within 0.05 %} -body {
    set r27 [lindex $rows 1 1]
    set bad {}
    foreach row $rows {
        lassign $row t rc
        # R(27 C) (1 + tc1 dT + tc2 dT^2) / (1 + 2 tc1 + 4 tc2), dT = T - 25, the kit's tc1 and tc2;
        # 0.05 %: the head resistors, about 0.02 % of the total, keep their own coefficient
        set dt [expr {$t - 25.0}]
        set want [expr {$r27 * (1 - 2.47e-3*$dt + 2.7e-6*$dt*$dt) / (1 - 2.47e-3*2 + 2.7e-6*4)}]
        if {abs(double($rc) / $want - 1.0) > 5e-4} { lappend bad [list $t $rc $want] }
    }
    set bad
} -result {}

test vref_temp-1.3 {a header with no resistor-parameter include is refused} -body {
    set f [open [file join $dir empty.spice] w]; puts $f "* nothing"; close $f
    vref_temp::plain_header [file join $dir empty.spice] $dir
} -returnCodes error -match glob -result {no include of continuous/parameters_res_*}

# ---- vref_kick (design review R1) ----------------------------------------------------------------
# the kick NMOS of bgr_startup, from xschem or from extraction: one ideal switch on its gate;
# other cells left alone
proc netlist_case {name body} {
    set path [file join $::dir $name]
    set f [open $path w]; puts $f $body; close $f
    return $path
}

test vref_temp-2.1 {schematic netlist: XNK KD K VA GND becomes a switch; the same device elsewhere is kept} -body {
    set p [netlist_case sch.spice [join {
        ".subckt other A K VA KD"
        "XNK KD K VA GND sky130_fd_pr__nfet_01v8 L=8 W=0.42"
        ".ends other"
        ".subckt bgr_startup VIN GND ENI VG VA IB_DET REF_OK"
        "XN5 K KB GND GND sky130_fd_pr__nfet_01v8 L=2 W=0.42"
        "XNK KD K VA GND sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1"
        ".ends bgr_startup"} \n]]
    set out [vref_temp::slurp [vref_temp::nokick_netlist $p $dir]]
    list [regexp -all -line {^SNK_IDEAL KD VA K GND kick_sw$} $out] \
         [regexp -all -line {^XNK } $out] [regexp -all -line {^XN5 } $out]
} -result {1 1 1}

test vref_temp-2.2 {extracted netlist: X17 VA k kd GND becomes a switch} -body {
    set p [netlist_case ext.spice [join {
        ".subckt bgr_startup VIN GND ENI VG VA IB_DET REF_OK"
        "X17 VA k kd GND sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8"
        "Cw64 VA k 2.0743e-16"
        ".ends"} \n]]
    set out [vref_temp::slurp [vref_temp::nokick_netlist $p $dir]]
    list [regexp -all -line {^SNK_IDEAL VA kd k GND kick_sw$} $out] [regexp -all -line {^Cw64 } $out]
} -result {1 1}

test vref_temp-2.3 {no kick device in bgr_startup is refused} -body {
    set p [netlist_case none.spice ".subckt bgr_startup VIN GND\nXN5 K KB GND GND sky130_fd_pr__nfet_01v8\n.ends"]
    vref_temp::nokick_netlist $p $dir
} -returnCodes error -match glob -result {expected one kick NMOS*found 0}

# ---- summary -------------------------------------------------------------------------------------
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "vref_temp: $passed passed, $failed failed"
exit [expr {$failed > 0}]
