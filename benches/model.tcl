#!/usr/bin/env tclsh
# ==================================================================================================
# model.tcl  block runs, model parameters, model against transistors
# ==================================================================================================
set here [file dirname [file dirname [file normalize [info script]]]]
source [file join $here measure wave.tcl]
source [file join $here benches ngrun.tcl]
source [file join $here measure wakeup.tcl]
source [file join $here benches vref_temp.tcl]

namespace eval model {
    variable root  $::here
    variable osdi  build/model/stavreg.osdi
    variable init  "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    # ref run: EN rises at 100 us, falls at 9.5 ms; VOUT source dips 0.9 -> 0.6 -> 0.9 V
    variable t_read   {2.5e-3 2.9e-3}
    variable t_off    {11.5e-3 12e-3}
    variable dip      {3e-3 9e-3}
    # reg run: RDY at 0.6 ms, FB ramp up and down, gate ramp, cap ramps (1 V/ms); RDY and IB off
    # from 8.5 ms, GATE to VIN as the clamp holds it
    variable fb_up    {2e-3 5e-3}
    variable fb_down  {5e-3 8e-3}
    variable cap_win  {1.02e-3 1.08e-3}
    variable ea_off   {9.5e-3 10e-3}
    # tc run: the bandgap alone at three temperatures, res_xhigh_po's tempco restored
    variable tc_temps {0 35 70}
}

ngrun::use model model

proc model::first {list what} {
    if {![llength $list]} { error "no $what" }
    return [lindex $list 0]
}

# ---- decks ---------------------------------------------------------------------------------------

# reference path: en_buf, bgr, uvlo, pg_comp, ldo_div and ldo_ea, VOUT from a source through 1 kOhm
proc model::ref_deck {hdr net} {
    variable root
    return [join [list \
        "* ref: reference and power-good path" \
        ".include $hdr" ".include $net" ".include $root/spice/bgr.spice" \
        "Vsup   VSUP  0     pwl(0 0 10u {vdd})" \
        "Rsup   VSUP  VIN   10" \
        "Ven    ENS   0     pwl(0 0 100u 0 100.01u {vdd} 9.5m {vdd} 9.50001m 0)" \
        "Ren    ENS   EN    1k" \
        "Vo     VOS   0     pwl(0 0.9 3m 0.9 6m 0.6 9m 0.9)" \
        "Ro     VOS   VOUT  1k" \
        "Xen    VIN 0 EN REF_OK ENI EN_B RDY RDY_B UV_OK en_buf" \
        "Xbgr   VIN 0 ENI EN_B VREF IB_EA IB_PG REF_OK bgr" \
        "Xuv    VIN 0 ENI VREF UV_OK REF_OK IB_PG uvlo" \
        "Xpg    VIN 0 RDY IB_PG PGS VREF PG pg_comp" \
        "Xdiv   VOUT FB PGS 0 ldo_div" \
        "* ldo_ea on VREF (its input charge) and its bias through an ammeter, on a supply of its own;" \
        "* GATE held as in the reg run, ldo_pass on GATE and CX" \
        "Vib    IB_EA IBD  0" \
        "Vse    VSE   0     pwl(0 0 10u {vdd})" \
        "Rse    VSE   VINE  10" \
        "Vg     GATE  0     {vdd-0.6}" \
        "Xea    VINE 0 RDY IBD VREF FB GATE CX ENI ldo_ea" \
        "Vop    VOP   0     0.9" \
        "Rop    VOP   VOUTP 1k" \
        "Xp     VINE RDY GATE VOUTP CX ldo_pass" \
        "Cw1    VREF  0     10f" \
        "Cw2    RDY   0     10f" \
        "Cw3    PGS   0     5f" \
        "Cw4    FB    0     10f" \
        "Cpg    PG    0     5f" \
        ".control" "set num_threads=1" "tran 5u 12m uic" \
        "let vin = v(vin)" "let en = v(en)" "let vref = v(vref)" "let refok = v(ref_ok)" \
        "let rdy = v(rdy)" "let pg = v(pg)" "let vout = v(vout)" "let isup = -i(vsup)" \
        "let ib = i(vib)" "let fb = v(fb)" "let idiv = -i(vo)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata ref.txt vin en vref refok rdy pg vout isup ib fb idiv" ".endc" ".end"] \n]
}

# regulator blocks: ldo_ea on an FB ramp, ldo_pass on a gate ramp, Cc, gate and cout_mos on
# 1 V/ms ramps
proc model::reg_deck {hdr net vref ib beta} {
    set lo [expr {($vref - 0.4) / $beta}]
    set hi [expr {($vref + 0.4) / $beta}]
    return [join [list \
        "* reg: regulator blocks" \
        ".include $hdr" ".include $net" \
        "* ldo_ea: FB from ldo_div on a VOUT ramp, REF through VREF's source (R3 in the core, CREF);" \
        "* GATE held by an ammeter, ldo_pass on GATE and CX as in the regulator (its own supply)" \
        "Vs1    VS1   0     pwl(0 0 10u {vdd})" \
        "Rs1    VS1   VIN1  10" \
        "* RDY once REF has settled, as in the IP: from RDY on, M1's gate sees REF through RF only" \
        "Vr1    RS1   0     pwl(0 0 0.6m 0 0.60001m {vdd} 8.5m {vdd} 8.50001m 0)" \
        "Rr1    RS1   RDY1  1k" \
        "Iib    VIN1  IB1   pwl(0 0 10u $ib 8.5m $ib 8.50001m 0)" \
        "Vref1  REFS  0     $vref" \
        "Rref1  REFS  REF1  49.5meg" \
        "Cref1  REF1  0     1.8p" \
        "* up and down: the average of the two crossings cancels Cc's and the inputs' charging currents" \
        "Vd1    VD1   0     pwl(0 $lo 2m $lo 5m $hi 8m $lo)" \
        "Rd1    VD1   VOUTD 1k" \
        "Xdiv1  VOUTD FB1 PGS1 0 ldo_div" \
        "Cw1    PGS1  0     5f" \
        "Vg1    GATE1 0     pwl(0 {vdd-0.6} 8.5m {vdd-0.6} 8.6m {vdd})" \
        "Xea    VIN1 0 RDY1 IB1 REF1 FB1 GATE1 CX1 RDY1 ldo_ea" \
        "Vsp    VSP   0     pwl(0 0 10u {vdd})" \
        "Rsp    VSP   VINP  10" \
        "Vop    VOP   0     0.9" \
        "Rop    VOP   VOUTP 1k" \
        "Xp1    VINP RDY1 GATE1 VOUTP CX1 ldo_pass" \
        "* ldo_pass, gate ramp VIN -> 0 V" \
        "Vs2    VS2   0     pwl(0 0 10u {vdd})" \
        "Rs2    VS2   VIN2  10" \
        "Vg2    GATE2 0     pwl(0 0 10u {vdd} 0.5m {vdd} 4.5m 0)" \
        "Vo2    VOUT2 0     0.9" \
        "Vx2    CX2   0     0.9" \
        "Xp2    VIN2 VIN2 GATE2 VOUT2 CX2 ldo_pass" \
        "* Cc: VOUT ramp with CX held" \
        "Vs3    VS3   0     pwl(0 0 10u {vdd})" \
        "Rs3    VS3   VIN3  10" \
        "Vo3    VOUT3 0     pwl(0 0.85 1m 0.85 1.1m 0.95)" \
        "Vx3    CX3   0     0.5" \
        "Xp3    VIN3 VIN3 VIN3 VOUT3 CX3 ldo_pass" \
        "* gate: gate ramp with the pass off" \
        "Vs4    VS4   0     pwl(0 0 10u {vdd})" \
        "Rs4    VS4   VIN4  10" \
        "Vg4    GATE4 0     pwl(0 0 10u {vdd} 1m {vdd} 1.1m {vdd-0.1})" \
        "Vo4    VOUT4 0     0.9" \
        "Vx4    CX4   0     0.9" \
        "Xp4    VIN4 VIN4 GATE4 VOUT4 CX4 ldo_pass" \
        "* cout_mos" \
        "Vo5    VOUT5 0     pwl(0 0.85 1m 0.85 1.1m 0.95)" \
        "Xco    VOUT5 0 cout_mos" \
        ".control" "set num_threads=1" "tran 2u 10m uic" \
        "let fb = v(fb1)" "let ref = v(ref1)" "let iea = -i(vg1)" "let iea_sup = -i(vs1)" \
        "let vsg = v(vin2) - v(gate2)" "let ipass = i(vo2)" \
        "let icc = -i(vx3)" "let igate = i(vg4)" "let icout = -i(vo5)" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata reg.txt fb ref iea iea_sup vsg ipass icc igate icout" ".endc" ".end"] \n]
}

# wake-up on transistors: benches/wakeup.sp as it is, at no load
proc model::wake_deck {hdr net} {
    variable root
    set body [split [slurp [file join $root benches wakeup.sp]] \n]
    set lines [list "* wakeup on transistors (benches/wakeup.sp)" ".include $hdr" ".include $net"]
    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\s*\.param\s} $line]} { continue }
        lappend lines [string map [list {$ROOT} $root] $line]
    }
    return [join [linsert $lines 3 ".param iload=0 cext=100p"] \n]
}

# wake-up on the model: the same bench with the model in place of stavreg
proc model::model_deck {card vdd temp} {
    variable root
    set body [split [slurp [file join $root benches wakeup.sp]] \n]
    set lines [list "* wakeup on the model" ".temp $temp" ".param vdd=$vdd iload=0 cext=100p" \
                   ".include $root/benches/wake_load.inc" $card]
    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\s*\.(param|include)\s} $line]} { continue }
        if {[regexp -nocase {^\s*Xdut\s} $line]} {
            lappend lines "Ndut VIN 0 EN VOUT PG stavreg_model"
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# ---- parameters from the block runs --------------------------------------------------------------

proc model::from_ref {path vdd} {
    variable t_read
    variable t_off
    variable dip
    set w [wave::load $path {time vin en vref refok rdy pg vout isup ib fb idiv}]
    set xs [wave::col $w time]
    set half [expr {$vdd / 2.0}]
    set t_en    [first [wave::crossings $xs [wave::col $w en] $half rise] "EN rise in the ref run"]
    set t_ok    [first [wave::crossings $xs [wave::col $w refok] $half rise] "REF_OK rise in the ref run"]
    set t_rdy   [first [wave::crossings $xs [wave::col $w rdy] $half rise] "RDY rise in the ref run"]
    set pg      [wave::col $w pg]
    set t_pg    [first [wave::crossings $xs $pg $half rise] "PG rise in the ref run"]
    set vref    [wave::col $w vref]
    set v0      [wave::mean $xs $vref {*}$t_read]
    set t50     [first [wave::crossings $xs $vref [expr {0.5 * $v0}] rise] "VREF at 50 %"]
    set t90     [first [wave::crossings $xs $vref [expr {0.9 * $v0}] rise] "VREF at 90 %"]
    set tau     [expr {($t90 - $t50) / log(5.0)}]
    set t_start [expr {max($t50 - $t_en - $tau * log(2.0), 1e-6)}]
    lassign [wave::window $xs $vref $t_en [lindex $dip 1]] wx wv
    set t99     [wave::last_entry $wx [list [list band $wv [expr {0.99 * $v0}] [expr {1.01 * $v0}]]]]
    if {$t99 eq ""} { error "VREF does not settle in the ref run" }
    lassign $dip d1 d2
    set vout    [wave::col $w vout]
    set falls   [lmap t [wave::crossings $xs $pg $half fall] {expr {$t > $d1 && $t < $d2 ? $t : [continue]}}]
    set rises   [lmap t [wave::crossings $xs $pg $half rise] {expr {$t > $d1 && $t < $d2 ? $t : [continue]}}]
    set t_f     [first $falls "PG fall in the VOUT dip"]
    set t_r     [first $rises "PG rise after the VOUT dip"]
    return [dict create \
        v0 $v0 t_start $t_start tau_ref $tau t_refok [expr {$t_rdy - $t_en}] \
        t_pg [expr {$t_pg - $t_rdy}] \
        vpg_f [wave::at $xs $vout $t_f] vpg_r [wave::at $xs $vout $t_r] \
        iq_ref [wave::mean $xs [wave::col $w isup] {*}$t_read] \
        ioff_ref [wave::mean $xs [wave::col $w isup] {*}$t_off] \
        ib [wave::mean $xs [wave::col $w ib] {*}$t_read] \
        beta [expr {[wave::mean $xs [wave::col $w fb] {*}$t_read] / [wave::mean $xs $vout {*}$t_read]}] \
        rdiv [expr {[wave::mean $xs $vout {*}$t_read] / [wave::mean $xs [wave::col $w idiv] {*}$t_read]}] \
        margin [expr {$t_pg - $t99}] t_vref99 [expr {$t99 - $t_en}]]
}

# VOUT's last entry into 1 % of its final value, after RDY (EN's rise plus t_rdy), in s
proc model::vout_settle {path vdd t_rdy} {
    set w [wave::load $path {time vin en vout pg}]
    set xs [wave::col $w time]
    set vout [wave::col $w vout]
    set t_en [first [wave::crossings $xs [wave::col $w en] [expr {$vdd / 2.0}] rise] "EN rise"]
    set final [lindex $vout end]
    if {$final < 0.873 || $final > 0.927} { error "VOUT ends at $final V, not regulating" }
    set t [wave::last_entry $xs [list [list band $vout [expr {0.99 * $final}] [expr {1.01 * $final}]]]]
    if {$t eq ""} { error "VOUT does not settle" }
    return [expr {$t - $t_en - $t_rdy}]
}

proc model::from_reg {path vdd} {
    variable fb_up
    variable fb_down
    variable cap_win
    variable ea_off
    set w [wave::load $path {time fb ref iea iea_sup vsg ipass icc igate icout}]
    set xs [wave::col $w time]
    # ldo_ea: the input difference at the pins (FB - REF) where its output current crosses zero,
    # and the slope there, on the ramp up and on the ramp down, averaged
    set vd [wave::minus [wave::col $w fb] [wave::col $w ref]]
    set iea [wave::col $w iea]
    set dt 20e-6
    set zs {}
    set gs {}
    foreach win [list $fb_up $fb_down] what {"ramp up" "ramp down"} {
        lassign [wave::window $xs $vd {*}$win] fx ds
        lassign [wave::window $xs $iea {*}$win] fx is
        set tz [first [wave::crossings $fx $is 0.0] "zero of ldo_ea's output current, $what"]
        lappend zs [wave::at $fx $ds $tz]
        lappend gs [expr {abs(([wave::at $fx $is [expr {$tz + $dt}]] - [wave::at $fx $is [expr {$tz - $dt}]]) \
                            / ([wave::at $fx $ds [expr {$tz + $dt}]] - [wave::at $fx $ds [expr {$tz - $dt}]]))}]
        if {$what eq "ramp up"} { set tz_up $tz }
    }
    set tz  $tz_up
    set fbz [expr {([lindex $zs 0] + [lindex $zs 1]) / 2.0}]
    set gm  [expr {([lindex $gs 0] + [lindex $gs 1]) / 2.0}]
    lassign $fb_up r1 r2
    set i_lo [wave::at $xs $iea $r1]
    set i_hi [wave::at $xs $iea $r2]
    # positive: ldo_ea sinks from GATE (FB below REF)
    set sgn [expr {$i_lo > 0 ? 1.0 : -1.0}]
    set isink [expr {abs($i_lo)}]
    set isrc  [expr {abs($i_hi)}]
    set iq_ea [wave::at $xs [wave::col $w iea_sup] $tz]
    set ioff_ea [wave::mean $xs [wave::col $w iea_sup] {*}$ea_off]
    # pass: slope between 0.1 and 1 uA, current fully on, leakage off
    # from 0.5 ms: the power-up's charging currents come first
    lassign [wave::window $xs [wave::col $w vsg] 0.5e-3 [lindex $xs end]] px vsg
    lassign [wave::window $xs [wave::col $w ipass] 0.5e-3 [lindex $xs end]] px ip
    set ta [first [wave::crossings $px $ip 1e-7 rise] "pass current 0.1 uA"]
    set tb [first [wave::crossings $px $ip 1e-6 rise] "pass current 1 uA"]
    set va [wave::at $px $vsg $ta]
    set vb [wave::at $px $vsg $tb]
    set vt [expr {1.380649e-23 * ([wave::env_number SIGNOFF_TEMP] + 273.15) / 1.602176634e-19}]
    set np [expr {($vb - $va) / ($vt * log(10.0))}]
    set imax [lindex $ip end]
    set leak [wave::at $xs [wave::col $w ipass] 0.4e-3]
    # capacitors: current over slope on 1 V/ms (gate: -1 V/ms)
    lassign $cap_win c1 c2
    set cc   [expr {abs([wave::mean $xs [wave::col $w icc] $c1 $c2]) / 1e3}]
    set cg   [expr {abs([wave::mean $xs [wave::col $w igate] $c1 $c2]) / 1e3}]
    set cout [expr {abs([wave::mean $xs [wave::col $w icout] $c1 $c2]) / 1e3}]
    return [dict create gm $gm vos $fbz isink $isink isrc $isrc sgn $sgn \
        iq_ea $iq_ea ioff_ea $ioff_ea ip1 1e-6 vsg1 $vb np $np imax $imax leak $leak \
        cc $cc cg $cg cout $cout]
}

# a1, a2 about t0 from the quadratic through the tc run's three points
proc model::from_tc {path t0} {
    variable tc_temps
    set d [dict create]
    foreach line [split [slurp $path] \n] {
        if {[llength $line] == 2 && [string is double -strict [lindex $line 0]]
            && [string is double -strict [lindex $line 1]]} {
            dict set d [lindex $line 0] [lindex $line 1]
        }
    }
    lassign $tc_temps ta tb tc
    foreach t $tc_temps {
        if {![dict exists $d $t]} { error "no VREF at $t C in the tc run" }
    }
    set va [dict get $d $ta]; set vb [dict get $d $tb]; set vc [dict get $d $tc]
    if {abs(($tc - $tb) - ($tb - $ta)) > 1e-9} { error "tc temperatures not evenly spaced" }
    set h  [expr {double($tb - $ta)}]
    set a2 [expr {($va - 2.0 * $vb + $vc) / (2.0 * $h * $h)}]
    set a1 [expr {($vc - $va) / (2.0 * $h) + 2.0 * $a2 * ($t0 - $tb)}]
    return [dict create a1 $a1 a2 $a2]
}

proc model::card {p} {
    set names {v0 t0 a1 a2 t_start tau_ref t_refok gm vos isink isrc cc cg ip1 vsg1 np imax beta rdiv cout
               t_pg vpg_r vpg_f iq_on i_off}
    set out ".model stavreg_model stavreg"
    foreach n $names {
        append out "\n+ [format %-8s $n] = [format %.6g [dict get $p $n]]"
    }
    return $out
}

# ---- main ----------------------------------------------------------------------------------------

proc model::main {argv} {
    global env
    variable osdi
    variable init
    variable tc_temps
    foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($v)] || $env($v) eq ""} { fail "$v is not set (run me from signoff)" }
    }
    if {[llength $argv]} { fail "unknown arguments '$argv' (usage: model.tcl)" }
    if {![file readable $osdi]} { fail "no compiled model at $osdi (make model)" }
    set dir  $env(SIGNOFF_DIR)
    set hdr  $env(SIGNOFF_HEADER)
    set net  $env(SIGNOFF_NETLIST)
    set vdd  [wave::env_number SIGNOFF_VDD]
    set temp [wave::env_number SIGNOFF_TEMP]
    spit [file join $dir .spiceinit] "$init\nosdi [file normalize $osdi]"

    run $dir ref [ref_deck $hdr $net]
    if {[catch {from_ref [file join $dir ref.txt] $vdd} r]} { fail "ref run: $r" }
    run $dir reg [reg_deck $hdr $net [dict get $r v0] [dict get $r ib] [dict get $r beta]]
    if {[catch {from_reg [file join $dir reg.txt] $vdd} g]} { fail "reg run: $g" }
    if {[dict get $g sgn] < 0} { fail "reg run: ldo_ea sources current into GATE with FB below REF" }
    if {[catch {vref_temp::plain_header $hdr $dir} got]} { fail "tc run: $got" }
    lassign $got plain rs
    # the bandgap alone, res_xhigh_po's tempco restored (vref_temp's deck)
    run $dir tc [vref_temp::deck $plain $net $rs corrected tc.txt $tc_temps]
    if {[catch {from_tc [file join $dir tc.txt] $temp} c]} { fail "tc run: $c" }

    set p [dict merge $r $g $c]
    dict set p t0    $temp
    # IB_EA is drawn in the ref run (its diode) and again by the reg run's source: counted once
    set ib [dict get $r ib]
    dict set p iq_on [expr {[dict get $r iq_ref] + [dict get $g iq_ea] - $ib}]
    # off: IB stops with the bandgap, so ldo_ea's source stops with RDY
    dict set p i_off [expr {[dict get $r ioff_ref] + [dict get $g ioff_ea] + [dict get $g leak]}]
    set card [card $p]
    spit [file join $dir stavreg_model.inc] "* model card from the block runs at $env(SIGNOFF_CORNER)\n$card"

    run $dir wake_tr [wake_deck $hdr $net]
    file rename -force [file join $dir wakeup.txt] [file join $dir wake_tr.txt]
    run $dir wake_md [model_deck $card $vdd $temp]
    file rename -force [file join $dir wakeup.txt] [file join $dir wake_md.txt]

    set tr [wakeup::measure [file join $dir wake_tr.txt] [dict create vdd $vdd]]
    set md [wakeup::measure [file join $dir wake_md.txt] [dict create vdd $vdd]]
    foreach note [concat [dict get $tr notes] [dict get $md notes]] { puts stderr "model: $note" }
    set t_tr [dict get $tr figures t_ms]
    set t_md [dict get $md figures t_ms]

    # PG's delay margin: PG's delay after RDY less the later of VREF's settling to 99 % (ref run)
    # and VOUT's entry into 1 % of its final value (transistor wake-up), both after RDY; RDY now
    # waits for a settled VREF, so VOUT's soft start is the race that the delay must cover
    set vref_after [expr {[dict get $p t_pg] - [dict get $p margin]}]
    if {[catch {vout_settle [file join $dir wake_tr.txt] $vdd [dict get $p t_refok]} vout_after]} {
        puts stderr "model: failing pg_delay_margin_ms: $vout_after"
        set vout_after 1.0
    }
    dict set p t_vout99 $vout_after
    dict set p margin [expr {[dict get $p t_pg] - max($vref_after, $vout_after)}]
    if {$t_tr >= 1000 || $t_md >= 1000} {
        set err 1000
    } else {
        set err [expr {100.0 * abs($t_md - $t_tr) / $t_tr}]
    }
    foreach {name value} [list \
            wakeup_tr_ms       $t_tr \
            wakeup_model_ms    $t_md \
            wakeup_err_pct     $err \
            vout_max_model_v   [dict get $md figures vout_max_v] \
            t_refok_ms         [expr {[dict get $p t_refok] * 1e3}] \
            t_vref99_ms        [expr {[dict get $p t_vref99] * 1e3}] \
            t_vout99_ms        [expr {[dict get $p t_vout99] * 1e3}] \
            t_pg_ms            [expr {[dict get $p t_pg] * 1e3}] \
            pg_delay_margin_ms [expr {[dict get $p margin] * 1e3}] \
            gm_ns              [expr {[dict get $p gm] * 1e9}] \
            cc_pf              [expr {[dict get $p cc] * 1e12}] \
            iq_model_na        [expr {[dict get $p iq_on] * 1e9}] \
            ioff_model_na      [expr {[dict get $p i_off] * 1e9}] \
            a1_uv_per_k        [expr {[dict get $p a1] * 1e6}] \
            a2_uv_per_k2       [expr {[dict get $p a2] * 1e6}]] {
        puts "$name = [wave::fmt $value]"
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    model::main $::argv
}
