#!/usr/bin/env tclsh
# ==================================================================================================
# records.tcl  long records on the model, short stretches on transistors
# ==================================================================================================
set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here measure wave.tcl]
source [file join $here benches ngrun.tcl]
source [file join $here measure duty.tcl]
source [file join $here benches vref_temp.tcl]
source [file join $here benches model.tcl]

namespace eval records {
    variable root    $::here
    variable out     build/records
    variable osdi    build/model/stavreg.osdi
    variable init    "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    variable corners {tt ss_cold ff_hot}
    # ---- duty: EN high 5 ms in every 500 ms (1 %), 200 pF, no load -------------------------------
    variable period  0.5
    variable t_on    5e-3
    variable cycles  100
    variable tr_cyc  1              ;# transistor stretch: one period and the next wake-up
    # ---- temp: model 0-70 C by 1 C, transistors at five points -----------------------------------
    variable tr_temps {0 17.5 35 52.5 70}
    variable t_meas   {3.5e-3 4e-3}
}

ngrun::use records records

# the model bench's run at this corner: card, header, cells
proc records::bench {corner} {
    variable out
    set d [file normalize [file join $out model spec model $corner]]
    foreach f {stavreg_model.inc header.spice cells.spice} {
        if {![file readable [file join $d $f]]} { error "no $f in $d (run the model bench first: make records)" }
    }
    set hdr  [slurp [file join $d header.spice]]
    set card [slurp [file join $d stavreg_model.inc]]
    set vdd  [vref_temp::header_param $hdr vdd ""]
    if {![regexp -line {^\.temp\s+([-0-9.eE+]+)} $hdr -> temp]} { error "no .temp in $d/header.spice" }
    if {$vdd eq ""} { error "no vdd in $d/header.spice" }
    set p [dict create]
    foreach line [split $card \n] {
        if {[regexp {^\+\s*(\w+)\s*=\s*(\S+)} $line -> n v]} { dict set p $n $v }
    }
    return [dict create dir $d header [file join $d header.spice] cells [file join $d cells.spice] \
                card $card vdd $vdd temp $temp par $p]
}

# ---- decks ---------------------------------------------------------------------------------------

# benches/wakeup.sp as the model bench adapts it (transistors or the model), with its EN source
# and its run replaced
proc records::from_wakeup {deck ven control} {
    set lines {}
    set n 0
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.control\s*$} $line]} { break }
        if {[regexp -nocase {^\s*Ven\s} $line]} { set line $ven; incr n }
        lappend lines $line
    }
    if {$n != 1} { error "benches/wakeup.sp: $n EN sources (Ven), not one" }
    return [join [concat $lines $control] \n]
}

# EN: 1 kOhm, 10 ns edges, high t_on in every period from 100 us
proc records::duty_deck {b model n} {
    variable period
    variable t_on
    set stop [expr {$n * $period + 100e-6 + $t_on + 1e-3}]
    if {$model} {
        set deck [model::model_deck [dict get $b card] [dict get $b vdd] [dict get $b temp]]
    } else {
        set deck [model::wake_deck [dict get $b header] [dict get $b cells]]
    }
    return [from_wakeup $deck "Ven    ENS   0    pulse(0 {vdd} 100u 10n 10n $t_on $period)" [list \
        ".control" "set num_threads=1" \
        "* gear: with trapezoidal steps of 0.2 ms the off-state currents rang +-30 nA about their mean" \
        "option method=gear" "tran 10u $stop 0 0.2m uic" \
        "let vin = v(vin)" "let en = v(en)" "let vout = v(vout)" "let pg = v(pg)" "let isup = -i(vsup)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata duty.txt vin en vout pg isup" ".endc" ".end"]]
}

proc records::temp_model_deck {b} {
    return [join [list "* VOUT against temperature on the model" ".param vdd=[dict get $b vdd]" \
        [dict get $b card] \
        "Vsup   VIN   0     {vdd}" \
        "Ven    EN    0     {vdd}" \
        "Ndut   VIN   0 EN VOUT PG stavreg_model" \
        ".control" "set num_threads=1" "dc temp 0 70 1" "let vout = v(vout)" "let pg = v(pg)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata temp.txt vout pg" ".endc" ".end"] \n]
}

# whole circuit from power-up at each temperature (the wake-up bench, EN at 100 us), res_xhigh_po's
# tempco restored
proc records::temp_tr_deck {b hdr rs} {
    variable tr_temps
    variable t_meas
    lassign $t_meas m1 m2
    set control [list ".control" "set num_threads=1" "echo temp vref vout > temp_tr.txt"]
    foreach t $tr_temps {
        lappend control "alterparam sw_sky130_fd_pr__res_xhigh_po_rs = [vref_temp::rs_at $rs $t]" "reset" \
            "option temp=$t" "tran 10u $m2 uic" \
            "meas tran vr avg v(xdut.xs.vref) from=$m1 to=$m2" \
            "meas tran vo avg v(vout) from=$m1 to=$m2" \
            "echo $t \$&vr \$&vo >> temp_tr.txt"
    }
    lappend control ".endc" ".end"
    set ven "Ven    ENS   0    pwl(0 0 100u 0 100.01u {vdd})"
    return [from_wakeup [model::wake_deck $hdr [dict get $b cells]] $ven $control]
}

# ---- records -------------------------------------------------------------------------------------

proc records::duty {corner} {
    variable out
    variable osdi
    variable init
    variable cycles
    variable tr_cyc
    set b [bench $corner]
    set dir [file normalize [file join $out duty $corner]]
    file mkdir $dir
    spit [file join $dir .spiceinit] "$init\nosdi [file normalize $osdi]"
    set res [dict create corner $corner vdd [dict get $b vdd] temp [dict get $b temp]]
    foreach {kind model n} [list model 1 $cycles tr 0 $tr_cyc] {
        run $dir duty_$kind [duty_deck $b $model $n]
        file rename -force [file join $dir duty.txt] [file join $dir duty_$kind.txt]
        if {[catch {duty::measure [file join $dir duty_$kind.txt] [dict create vdd [dict get $b vdd]]} m]} {
            fail "duty $kind at $corner: $m"
        }
        foreach note [dict get $m notes] { puts stderr "records: duty $kind $corner: $note" }
        dict set res $kind [dict get $m figures]
    }
    spit [file join $dir result.txt] $res
    puts "duty $corner: $res"
}

proc records::temp {corner} {
    variable out
    variable osdi
    variable init
    variable tr_temps
    set b [bench $corner]
    set dir [file normalize [file join $out temp $corner]]
    file mkdir $dir
    spit [file join $dir .spiceinit] "$init\nosdi [file normalize $osdi]"
    set p [dict get $b par]
    run $dir temp_md [temp_model_deck $b]
    # the model's VREF: at DC ldo_ea's output current is zero, so FB = VREF + vos
    set w [wave::load [file join $dir temp.txt] {temp-sweep vout pg}]
    set ts [wave::col $w temp-sweep]
    set vos  [dict get $p vos]
    set beta [dict get $p beta]
    set rows {}
    foreach t $ts vo [wave::col $w vout] {
        lappend rows [list $t [expr {$beta * $vo - $vos}] $vo]
    }
    if {[llength $rows] != 71} { fail "temp at $corner: [llength $rows] model points, not 71" }
    lassign [vref_temp::plain_header [dict get $b header] $dir] hdr rs
    run $dir temp_tr [temp_tr_deck $b $hdr $rs]
    set tr {}
    foreach line [lrange [split [string trim [slurp [file join $dir temp_tr.txt]]] \n] 1 end] {
        if {[llength $line] != 3} { fail "temp at $corner: bad row '$line' in temp_tr.txt" }
        lappend tr $line
    }
    if {[llength $tr] != [llength $tr_temps]} { fail "temp at $corner: [llength $tr] transistor points" }
    set res [dict create corner $corner vdd [dict get $b vdd] temp [dict get $b temp] model $rows tr $tr]
    spit [file join $dir result.txt] $res
    puts "temp $corner: done"
}

# ---- report: docs/records.md and docs/records_temp.csv -------------------------------------------

proc records::model_at {rows t} {
    set xs [lmap r $rows {lindex $r 0}]
    return [list [wave::at $xs [lmap r $rows {lindex $r 1}] $t] [wave::at $xs [lmap r $rows {lindex $r 2}] $t]]
}

proc records::report {} {
    variable out
    variable corners
    variable root
    variable period
    variable t_on
    variable cycles
    set commit [exec git -C $root rev-parse --short HEAD]
    # its own outputs aside
    set dirty  [exec git -C $root status --porcelain --untracked-files=no -- . \
                    :!docs/records.md :!docs/records_temp.csv :!docs/records_temp_tr.csv]
    set dirty  [expr {$dirty eq "" ? "" : " with uncommitted changes"}]
    set date   [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set md [list "# Long records" "" \
        "Generated by benches/records.tcl (`make records`) on $date from commit $commit$dirty; do not edit." \
        "The model's parameters are the model bench's at each corner (schematic cells, extracted core)," \
        "taken in the same run. Model figures are from the model; the stretch figures from the" \
        "transistors of that run's netlists." ""]
    set haveduty [expr {[file exists [file join $out duty tt result.txt]]}]
    set havetemp [expr {[file exists [file join $out temp tt result.txt]]}]
    if {$haveduty} {
        lappend md "## EN at 1 % duty" "" \
            "EN high [expr {$t_on * 1e3}] ms in every [expr {$period * 1e3}] ms through 1 kOhm with 10 ns edges, no load," \
            "200 pF on VOUT: $cycles periods and the next wake-up on the model, one period and the next" \
            "wake-up on transistors. Wake-up: from EN to VOUT within 1 % of its value at the window's end with" \
            "PG high; input current: mean over whole periods; off current: the highest mean over the second" \
            "half of an off-window; PG faults: windows ending with PG low plus off-windows with PG high." "" \
            "| corner | source | cycles | wake-up min-max (ms) | VOUT at end (V) | PG faults | mean input current (nA) | off current (nA) |" \
            "|---|---|---|---|---|---|---|---|"
        foreach c $corners {
            set r [slurp [file join $out duty $c result.txt]]
            foreach {kind label} {model model tr transistors} {
                set f [dict get $r $kind]
                lappend md [format "| %s | %s | %d | %.3f-%.3f | %.4f-%.4f | %d | %.2f | %.2f |" $c $label \
                    [dict get $f cycles] [dict get $f wake_ms_min] [dict get $f wake_ms_max] \
                    [dict get $f vout_end_min_v] [dict get $f vout_end_max_v] [dict get $f pg_bad] \
                    [dict get $f iin_mean_na] [dict get $f iin_off_na]]
            }
            set m [dict get $r model]; set t [dict get $r tr]
            lappend md [format "| %s | difference (model - transistors) | | %+.3f (largest) | %+.4f | | %+.2f (%+.0f %%) | %+.2f |" $c \
                [expr {[dict get $m wake_ms_max] - [dict get $t wake_ms_max]}] \
                [expr {[dict get $m vout_end_max_v] - [dict get $t vout_end_max_v]}] \
                [expr {[dict get $m iin_mean_na] - [dict get $t iin_mean_na]}] \
                [expr {100.0 * ([dict get $m iin_mean_na] / [dict get $t iin_mean_na] - 1)}] \
                [expr {[dict get $m iin_off_na] - [dict get $t iin_off_na]}]]
        }
        lappend md ""
    }
    if {$havetemp} {
        lappend md "## VREF and VOUT against temperature" "" \
            "EN high, no load, 0 to 70 C in 1 C steps on the model (DC; its VREF read as beta * VOUT - vos," \
            "which holds at DC in its equations); on transistors the whole circuit from power-up at five" \
            "temperatures, averaged over 3.5-4 ms, with res_xhigh_po's temperature coefficient restored as in" \
            "the vref_temp bench. The 1 C table is docs/records_temp.csv, the transistor points docs/records_temp_tr.csv." "" \
            "| corner | model VREF spread (mV) | model VOUT min-max (V) | transistor VREF spread (mV) | transistor VOUT min-max (V) | largest difference VREF / VOUT (mV) |" \
            "|---|---|---|---|---|---|"
        set csv [list "# generated by benches/records.tcl (make records) on $date from commit $commit$dirty; model figures" \
                      "corner,temp_c,vref_v,vout_v"]
        foreach c $corners {
            set r [slurp [file join $out temp $c result.txt]]
            set rows [dict get $r model]
            set vr [lmap x $rows {lindex $x 1}]; set vo [lmap x $rows {lindex $x 2}]
            foreach x $rows { lappend csv [format "%s,%g,%.6f,%.6f" $c {*}$x] }
            set tr [dict get $r tr]
            set tvr [lmap x $tr {lindex $x 1}]; set tvo [lmap x $tr {lindex $x 2}]
            set dr 0; set dout 0
            foreach x $tr {
                lassign [model_at $rows [lindex $x 0]] mr mo
                if {abs($mr - [lindex $x 1]) > abs($dr)} { set dr [expr {$mr - [lindex $x 1]}] }
                if {abs($mo - [lindex $x 2]) > abs($dout)} { set dout [expr {$mo - [lindex $x 2]}] }
            }
            lappend md [format "| %s | %.3f | %.4f-%.4f | %.3f | %.4f-%.4f | %+.2f / %+.2f |" $c \
                [expr {1e3 * ([tcl::mathfunc::max {*}$vr] - [tcl::mathfunc::min {*}$vr])}] \
                [tcl::mathfunc::min {*}$vo] [tcl::mathfunc::max {*}$vo] \
                [expr {1e3 * ([tcl::mathfunc::max {*}$tvr] - [tcl::mathfunc::min {*}$tvr])}] \
                [tcl::mathfunc::min {*}$tvo] [tcl::mathfunc::max {*}$tvo] [expr {1e3 * $dr}] [expr {1e3 * $dout}]]
        }
        lappend md "" "Transistor points beside the model, each corner:" "" \
            "| corner | temp (C) | VREF transistors (V) | VREF model (V) | VOUT transistors (V) | VOUT model (V) |" \
            "|---|---|---|---|---|---|"
        foreach c $corners {
            set r [slurp [file join $out temp $c result.txt]]
            foreach x [dict get $r tr] {
                lassign [model_at [dict get $r model] [lindex $x 0]] mr mo
                lappend md [format "| %s | %g | %.5f | %.5f | %.5f | %.5f |" $c [lindex $x 0] [lindex $x 1] $mr [lindex $x 2] $mo]
            }
        }
        lappend md ""
        spit [file join $root docs records_temp.csv] [join $csv \n]
        set csv [list "# generated by benches/records.tcl (make records) on $date from commit $commit$dirty; transistor figures" \
                      "corner,temp_c,vref_v,vout_v"]
        foreach c $corners {
            foreach x [dict get [slurp [file join $out temp $c result.txt]] tr] {
                lappend csv [format "%s,%g,%.6f,%.6f" $c {*}$x]
            }
        }
        spit [file join $root docs records_temp_tr.csv] [join $csv \n]
    }
    if {!$haveduty && !$havetemp} { fail "no record in $out to report" }
    spit [file join $root docs records.md] [join $md \n]
    puts "records: docs/records.md written"
}

proc records::main {argv} {
    variable corners
    lassign $argv what corner
    if {$what eq "report" && [llength $argv] == 1} { report; return }
    if {$what ni {duty temp} || [llength $argv] != 2} {
        fail "usage: records.tcl duty|temp CORNER | report"
    }
    if {$corner ni $corners} { fail "unknown corner '$corner' (corners: [join $corners {, }])" }
    if {[catch {$what $corner} err]} { fail "$what at $corner: $err" }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    records::main $::argv
}
