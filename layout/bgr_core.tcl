# ==================================================================================================
# bgr_core.tcl  bandgap core: resistor field, mirror row, Q1/Q2, capacitors
# ==================================================================================================

cellname rename (UNNAMED) bgr_core
load bgr_core
units microns
snap internal
drc off

# ---- helpers (um) --------------------------------------------------------------------------------

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3   [expr {$x - 0.20}] [expr {$y - 0.31}] [expr {$x + 0.20}] [expr {$y + 0.31}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# vertical m2 from (x, ytop) to the band line of net
proc sink {net x ytop} {
    set yb $::band($net)
    rect m2 [expr {$x - 0.13}] [expr {$yb - 0.2}] [expr {$x + 0.13}] $ytop
    via2 $x $yb
    lappend ::reach($net) $x
}

# tap ring on the centre line x1 y1 x2 y2, with m1 over it
proc ring {diff cont x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set h [expr {$b == $d}]
        rect li    [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect $diff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect m1    [expr {$a - 0.16}]  [expr {$b - 0.16}]  [expr {$c + 0.16}]  [expr {$d + 0.16}]
        if {$h} {
            rect $cont [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
            rect mcon  [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        } else {
            rect $cont [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
            rect mcon  [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        }
    }
}

# place a generated device at x y; returns its centre and bounding box
proc place {name gen x y args} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell $gen $name {*}$args
    select cell $name
    if {[llength $::turn] && [lindex $::turn 0] eq $name} { rotate [lindex $::turn 1] }
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $x1 $y1 $x2 $y2]
}

proc pin {net layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $net c $layer
    port make
}

# ---- floor plan ----------------------------------------------------------------------------------

set nbar    101         ;# 99 unit segments and two dummies
set pitch   0.83        ;# bar pitch of the generator
set lunit   658         ;# unit length: R1 = 2 units
set band0   44.0        ;# lowest band line (m3)
set bstep   1.0
set yrow    66.0        ;# lower edge of the device row
set nets    {GND VIN VA VB VQ2 VREF S1 S2 S3 S4 S5 S6 S7 VG IB_EA IB_PG IB_AMP IB_DET}
set j 0
foreach n $nets { set band($n) [expr {$band0 + $j * $bstep}]; set reach($n) {}; incr j }

# ---- resistor field: one array of equal unit bars, from the bottom -------------------------------
set order {D}                       ;# dummy
# RS1-RS7 on one centroid: 7 7, 1..6, 6..1, 1..6, 6..1, 7 7
foreach k {7 7 1 2 3 4 5 6 6 5 4 3 2 1 1 2 3 4 5 6 6 5 4 3 2 1 7 7} { lappend order RS$k }
# R2A/R2B alternating, R1 within R3, R2B/R2A alternating
for {set i 0} {$i < 27} {incr i} { lappend order [expr {$i % 2 ? "R2B" : "R2A"}] }
lappend order R3 R3 R3 R3 R3 R3p R3p R1 R3p R1 R3p R3p R3 R3 R3 R3 R3
for {set i 0} {$i < 27} {incr i} { lappend order [expr {$i % 2 ? "R2A" : "R2B"}] }
lappend order D                     ;# dummy
lset order 55 R2B                   ;# one A/B pair, 22 bars apart, swapped
lset order 77 R2A
if {[llength $order] != $nbar} { error "bar order holds [llength $order] bars, not $nbar" }
# one common centroid, bar 64: R1, R2A, R2B checked here; R3 symmetric about R1
foreach r {R1 R2A R2B} {
    set at [lsearch -all $order $r]
    if {[tcl::mathop::+ {*}$at] != 64 * [llength $at]} {
        error "$r is off the common centroid"
    }
}

# resistor: start net, end net, series bars, parallel bars
array set chain {
    RS1 {VIN S1 4 0}   RS2 {VIN S2 4 0}   RS3 {VIN S3 4 0}   RS4 {VIN S4 4 0}
    RS5 {VIN S5 4 0}   RS6 {VIN S6 4 0}   RS7 {VIN S7 4 0}
    R1  {VB VQ2 2 0}   R3  {VREF GND 10 5}
    R2A {VA GND 25 2}  R2B {VB GND 25 2}
}

# bars of each resistor in order of position (R3's parallel bars last)
foreach r [array names chain] { set bars($r) {} }
set i 0
foreach o $order {
    if {$o eq "R3p"} { lappend r3p $i } elseif {$o ne "D"} { lappend bars($o) $i }
    incr i
}
lappend bars(R3) {*}$r3p

# walk each chain: the net at the left (L) and right (R) head of every bar
for {set i 0} {$i < $nbar} {incr i} { set head($i,L) GND; set head($i,R) GND }
foreach r [array names chain] {
    lassign $chain($r) from to nser npar
    set side L; set prev $from; set k 0
    foreach b $bars($r) {
        incr k
        set other [expr {$side eq "L" ? "R" : "L"}]
        if {$k <= $nser} {
            set next [expr {$k == $nser && $npar == 0 ? $to : "${r}_$k"}]
            set head($b,$side) $prev; set head($b,$other) $next
            set prev $next; set side $other
        } else {
            set head($b,$side) $prev; set head($b,$other) $to
        }
    }
    if {[llength $bars($r)] != $nser + $npar} { error "$r has [llength $bars($r)] bars" }
}

set turn {rres 90}
lassign [place rres sky130::sky130_fd_pr__res_xhigh_po_0p35 -400 -40 \
    w 0.35 l $lunit nx $nbar guard 1] cx cy
set turn {}
set lb   [expr {($lunit - 0.16) / 2.0}]
proc bary {i} { return [expr {$::cy + ($i - ($::nbar - 1) / 2.0) * $::pitch}] }

# heads to m2 tracks beside the field: one track per net and side, assigned from the bottom
foreach s {L R} {
    set dir [expr {$s eq "L" ? -1 : 1}]
    set spans {}
    set onside {}
    for {set i 0} {$i < $nbar} {incr i} { lappend onside $head($i,$s) }
    foreach n [lsort -unique $onside] {
        set idx {}
        for {set i 0} {$i < $nbar} {incr i} { if {$head($i,$s) eq $n} { lappend idx $i } }
        set top [tcl::mathfunc::max {*}$idx]
        if {[info exists band($n)]} { set top 1000 }
        lappend spans [list [tcl::mathfunc::min {*}$idx] $top $n $idx]
    }
    set last {}
    foreach sp [lsort -integer -index 0 $spans] {
        lassign $sp lo hi n idx
        set t 0
        while {$t < [llength $last] && [lindex $last $t] >= $lo} { incr t }
        if {$t == [llength $last]} { lappend last $hi } else { lset last $t $hi }
        set xt [expr {$cx + $dir * (333.2 + 0.6 * $t)}]
        foreach i $idx {
            set y [bary $i]
            rect m1 [expr {min($xt, $cx + $dir * ($lb + 0.6))}] [expr {$y - 0.13}] \
                    [expr {max($xt, $cx + $dir * ($lb + 0.6))}] [expr {$y + 0.13}]
            via1 $xt $y
        }
        set ylo [expr {[bary $lo] - 0.18}]
        if {$hi == 1000} {
            rect m2 [expr {$xt - 0.13}] $ylo [expr {$xt + 0.13}] [expr {$band($n) + 0.2}]
            via2 $xt $band($n)
            lappend reach($n) $xt
        } else {
            rect m2 [expr {$xt - 0.13}] $ylo [expr {$xt + 0.13}] [expr {[bary $hi] + 0.18}]
        }
    }
}
# substrate tie of the field's guard ring, on its upper side (the heads' stubs cross the others)
set yg [expr {$cy + ($nbar - 1) / 2.0 * $pitch + 0.74}]
rect mcon [expr {$cx - 300}] [expr {$yg - 0.085}] [expr {$cx + 300}] [expr {$yg + 0.085}]
rect m1   [expr {$cx - 300}] [expr {$yg - 0.16}]  [expr {$cx + 300}] [expr {$yg + 0.16}]
via1 [expr {$cx + 300}] $yg
# the ring's top now lies above the ground band: the drop ends on the band's via, not past it
rect m2 [expr {$cx + 299.87}] $yg [expr {$cx + 300.13}] $band(GND)
via2 [expr {$cx + 300}] $band(GND)
lappend reach(GND) [expr {$cx + 300}]

# ---- mirror P1-P7: one common-centroid row of 4/20 units, dummies at the ends -------------------
# slot: unit, source, drain; the row is symmetric about its middle, every source on the left
set slots {
    D   VIN  VIN
    P7  S7   IB_DET
    P6  S6   IB_AMP
    P5  S5   IB_PG
    P4  S4   IB_EA
    P3  S3   VREF
    P2  S2   VB
    P1  S1   VA
    P1  S1   VA
    P2  S2   VB
    P3  S3   VREF
    P4  S4   IB_EA
    P5  S5   IB_PG
    P6  S6   IB_AMP
    P7  S7   IB_DET
    D   VIN  VIN
}
set wunit  4.0         ;# unit width: P1 is two units, 160 um2
set mpitch 22.0
set xm0    -270.0       ;# centre of the first slot
set ym     [expr {$yrow + 4.5}]
set s 0
foreach {dev src drn} $slots {
    lappend slot($dev) $s
    set xc [expr {$xm0 + $s * $mpitch}]
    place m$s sky130::sky130_fd_pr__pfet_01v8_lvt [expr {$xc - 10.47}] [expr {$ym - ($wunit + 1) / 2}] \
        w $wunit l 20 nf 1 guard 0
    foreach {net xs} [list $src [expr {$xc - 10.145}] $drn [expr {$xc + 10.145}]] {
        set yc [expr {$wunit / 2 - 0.1}]
        rect m1 [expr {$xs - 0.18}] [expr {$ym - $yc}] [expr {$xs + 0.18}] [expr {$ym + $yc}]
        via1 $xs [expr {$ym - $yc + 0.3}]
        sink $net $xs [expr {$ym - $yc + 0.43}]
    }
    incr s
}
# every device on the row's centre
foreach dev [array names slot] {
    if {2 * [tcl::mathop::+ {*}$slot($dev)] != [llength $slot($dev)] * ($s - 1)} {
        error "$dev is off the row's centre"
    }
}
set xlast [expr {$xm0 + ($s - 1) * $mpitch}]
# gates: the upper gate contacts joined into VG
set yvg [expr {$ym + $wunit / 2 + 0.32}]
rect m1 [expr {$xm0 + $mpitch - 9.98}] [expr {$yvg - 0.115}] [expr {$xlast - $mpitch + 9.98}] [expr {$yvg + 0.115}]
# dummies: gate to the VIN ring
foreach xd [list $xm0 $xlast] {
    rect m1 [expr {$xd - 0.5}] [expr {$yvg - 0.115}] [expr {$xd + 0.5}] [expr {$ym + 4.0}]
}
# VG leaves between the two P1 units
set xvg [expr {$xm0 + ($s / 2 - 1) * $mpitch + 11.0}]
rect m1 [expr {$xvg - 0.18}] [expr {$yvg - 0.18}] [expr {$xvg + 0.18}] [expr {$yvg + 0.18}]
via1 $xvg $yvg
sink VG $xvg $yvg

# PEN pulls VG to VIN while ENI is low
set xp [expr {$xlast + 14.5}]
place pen sky130::sky130_fd_pr__pfet_01v8 [expr {$xp - 0.72}] [expr {$ym - 0.71}] \
    w 0.42 l 0.5 nf 1 guard 0
rect m1 [expr {$xp - 1.3}]  [expr {$ym - 0.15}] [expr {$xp - 0.28}] [expr {$ym + 0.15}]
via1 [expr {$xp - 1.1}] $ym
sink VG [expr {$xp - 1.1}] $ym
rect m1 [expr {$xp + 0.28}] [expr {$ym - 0.15}] [expr {$xp + 3.2}]  [expr {$ym + 0.15}]
rect m1 [expr {$xp - 0.23}] [expr {$ym + 0.415}] [expr {$xp + 0.23}] [expr {$ym + 1.0}]
via1 $xp [expr {$ym + 0.82}]

# n-tap ring on VIN around the row, in one n-well
set rx1 [expr {$xm0 - 12.0}]; set rx2 [expr {$xp + 3.2}]
set ry1 [expr {$ym - 4.0}];   set ry2 [expr {$ym + 4.0}]
rect nwell [expr {$rx1 - 0.4}] [expr {$ry1 - 0.4}] [expr {$rx2 + 0.4}] [expr {$ry2 + 0.4}]
ring nsubdiff nsubdiffcont $rx1 $ry1 $rx2 $ry2
via1 [expr {$rx1 + 2.0}] $ry1
sink VIN [expr {$rx1 + 2.0}] $ry1

# ENI: from PEN's gate up to the cell's upper edge
set ytop [expr {$yrow + 60.0}]
rect m2 [expr {$xp - 0.13}] [expr {$ym + 0.7}] [expr {$xp + 0.13}] $ytop
pin ENI m2 [expr {$xp - 0.13}] [expr {$ytop - 0.3}] [expr {$xp + 0.13}] $ytop

# ---- Q1 and Q2: 3x3 common centroid, Q1 in the middle, a ring of dummy units ---------------------
set qstep 6.44
set xq    -340.0
set yq    [expr {$yrow + 1.0}]
for {set i 0} {$i < 5} {incr i} {
    for {set k 0} {$k < 5} {incr k} {
        set x0 [expr {$xq + $i * $qstep}]; set y0 [expr {$yq + $k * $qstep}]
        place q$i$k sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $x0 $y0
        # base tied to the collector ring (both GND); a dummy's emitter to its base as well
        set xe [expr {$i % 4 && $k % 4 ? 1.1 : 1.8}]
        rect li [expr {$x0 + 0.4}] [expr {$y0 + 3.13}] [expr {$x0 + $xe}] [expr {$y0 + 3.41}]
        set ex($i,$k) [expr {$x0 + 3.35}]; set ey($i,$k) [expr {$y0 + 3.35}]
    }
}
# Q2: the eight emitters around the middle joined on m1
foreach {a b c d} {1 1 3 1  1 3 3 3  1 1 1 3  3 1 3 3} {
    rect m1 [expr {$ex($a,$b) - 0.5}] [expr {$ey($a,$b) - 0.5}] [expr {$ex($c,$d) + 0.5}] [expr {$ey($c,$d) + 0.5}]
}
via1 $ex(3,1) $ey(3,1)
sink VQ2 $ex(3,1) $ey(3,1)
via1 $ex(2,2) $ey(2,2)
sink VA $ex(2,2) $ey(2,2)
# p-tap guard ring on GND around the array
set gx1 [expr {$xq - 1.0}];               set gy1 [expr {$yq - 1.0}]
set gx2 [expr {$xq + 4 * $qstep + 7.7}];  set gy2 [expr {$yq + 4 * $qstep + 7.7}]
ring psubdiff psubdiffcont $gx1 $gy1 $gx2 $gy2
via1 [expr {$gx1 + 1.0}] $gy1
sink GND [expr {$gx1 + 1.0}] $gy1

# ---- CVG (VG to VIN, 4 x 25 x 25 um) and CREF (VREF to GND, 30 x 30 um) --------------------------
lassign [place cvg sky130::sky130_fd_pr__cap_mim_m3_1 158.0 [expr {$yrow + 27.2}] \
    w 25 l 25 nx 2 ny 2] - - gx1 gy1
# origin of the array (its centre): 27.46 um in from its metal3 edge, 26.6 um from its lowest m4
set ox [expr {$gx1 + 27.46}]; set oy [expr {$gy1 + 26.6}]
# top plates (m4 stubs at x -14.76 and 13.30 over the upper edge) joined above the array
foreach x {-14.76 13.30} {
    rect m4 [expr {$ox + $x - 0.26}] [expr {$oy + 26.0}] [expr {$ox + $x + 0.26}] [expr {$oy + 28.6}]
}
rect m4 [expr {$ox - 15.02}] [expr {$oy + 28.0}] [expr {$ox + 13.56}] [expr {$oy + 28.6}]
rect m4 [expr {$ox - 31.0}]  [expr {$oy + 28.0}] [expr {$ox - 14.5}] [expr {$oy + 28.6}]
rect m4 [expr {$ox - 31.0}]  [expr {$oy - 29.0}] [expr {$ox - 30.4}] [expr {$oy + 28.6}]
via3 [expr {$ox - 30.7}] [expr {$oy - 28.7}]
via2 [expr {$ox - 30.7}] [expr {$oy - 28.7}]
sink VG [expr {$ox - 30.7}] [expr {$oy - 28.7}]
# bottom plates joined on m3 across the middle, out below
rect m3 [expr {$ox - 1.0}] [expr {$oy - 26.0}] [expr {$ox + 1.0}] [expr {$oy + 26.0}]
rect m3 [expr {$ox - 27.46}] [expr {$oy - 1.0}] [expr {$ox + 27.46}] [expr {$oy + 1.0}]
rect m3 [expr {$ox + 10.0}] [expr {$oy - 28.6}] [expr {$ox + 10.6}] [expr {$oy - 25.9}]
via2 [expr {$ox + 10.3}] [expr {$oy - 28.3}]
sink VIN [expr {$ox + 10.3}] [expr {$oy - 28.3}]

lassign [place cref sky130::sky130_fd_pr__cap_mim_m3_1 200.0 $yrow w 30 l 30] rxc ryc
# top plate: m4 out over the upper edge, down the left side
rect m4 [expr {$rxc - 1.0}]  [expr {$ryc + 14.8}] [expr {$rxc + 1.0}]  [expr {$ryc + 17.0}]
rect m4 [expr {$rxc - 17.5}] [expr {$ryc + 16.4}] [expr {$rxc + 1.0}]  [expr {$ryc + 17.0}]
rect m4 [expr {$rxc - 17.5}] [expr {$ryc - 17.0}] [expr {$rxc - 16.9}] [expr {$ryc + 17.0}]
via3 [expr {$rxc - 17.2}] [expr {$ryc - 16.7}]
via2 [expr {$rxc - 17.2}] [expr {$ryc - 16.7}]
sink VREF [expr {$rxc - 17.2}] [expr {$ryc - 16.7}]
# bottom plate: m3 out below
rect m3 [expr {$rxc + 5.0}] [expr {$ryc - 16.8}] [expr {$rxc + 5.6}] [expr {$ryc - 15.1}]
via2 [expr {$rxc + 5.3}] [expr {$ryc - 16.5}]
sink GND [expr {$rxc + 5.3}] [expr {$ryc - 16.5}]

# ---- band: one m3 line a net, and the ports ------------------------------------------------------
foreach n $nets {
    if {[llength $reach($n)] < 1} { error "net $n reaches [llength $reach($n)] places" }
    set x1 [tcl::mathfunc::min {*}$reach($n)]; set x2 [tcl::mathfunc::max {*}$reach($n) [expr {$x1 + 1.0}]]
    rect m3 [expr {$x1 - 0.2}] [expr {$band($n) - 0.2}] [expr {$x2 + 0.2}] [expr {$band($n) + 0.2}]
}
foreach n {VIN GND VG VA VB VREF IB_EA IB_PG IB_AMP IB_DET} {
    set x [expr {max([tcl::mathfunc::max {*}$reach($n)], [tcl::mathfunc::min {*}$reach($n)] + 1.0)}]
    pin $n m3 [expr {$x - 0.2}] [expr {$band($n) - 0.2}] [expr {$x + 0.2}] [expr {$band($n) + 0.2}]
}

# ---- output --------------------------------------------------------------------------------------
select top cell
save bgr_core
gds write bgr_core.gds
quit -noprompt
