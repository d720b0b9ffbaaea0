# ==================================================================================================
# ldo_ea.tcl  regulator amplifier: matched rows, resistor blocks
# ==================================================================================================
units microns
snap internal
drc off
cellname create ldo_ea
load ldo_ea

# ---- drawing -------------------------------------------------------------------------------------
proc q {v} { expr {round($v * 200) / 200.0} }
proc r {layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}
proc via1 {x y} {
    r metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    r metal2 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
    r via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# tap ring: diffusion, contact, li, mcon and metal1 as one frame 0.6 wide
proc ring {diff cont x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.6}]  $x0 [expr {$y1 - 0.6}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + 0.6}] $y1  [expr {$x1 - 0.6}] $y0 $x1 $y1] {
        r $diff $a $b $c $d
        r locali $a $b $c $d
        r metal1 $a $b $c $d
    }
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.6}]  $x0 [expr {$y1 - 0.6}] $x1 $y1] {
        r $cont [expr {$a + 0.2}] [expr {$b + 0.17}] [expr {$c - 0.2}] [expr {$d - 0.17}]
        r viali [expr {$a + 0.2}] [expr {$b + 0.17}] [expr {$c - 0.2}] [expr {$d - 0.17}]
    }
    foreach {a b c d} [list $x0 $y0 [expr {$x0 + 0.6}] $y1  [expr {$x1 - 0.6}] $y0 $x1 $y1] {
        r $cont [expr {$a + 0.17}] [expr {$b + 0.8}] [expr {$c - 0.17}] [expr {$d - 0.8}]
        r viali [expr {$a + 0.17}] [expr {$b + 0.8}] [expr {$c - 0.17}] [expr {$d - 0.8}]
    }
}

# ---- devices -------------------------------------------------------------------------------------
# generated once; contacts (li to metal1) read back from the .mag it writes
proc mkdev {type args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type TMP {*}$args
    select cell TMP
    set def [instance list celldef TMP]
    delete
    writeall force $def
    set f [open $def.mag]
    set scale 0.01
    set layer ""
    set cuts {}
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend cuts [list [expr {$a * $scale}] [expr {$b * $scale}] \
                               [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $f
    return [list $def $cuts]
}
proc halfwidth {dev} { expr {[lindex [lsort -real -index 2 [lindex $dev 1]] end 2] + 0.3} }

# place a device's origin at (x, y); gate contacts lie above the channel, source and drain
# contacts alternate from the left; the gates of a multi-finger device are joined on metal1
set ::terms {}
proc mos {dev name x y g s d} {
    lassign $dev def cuts
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    set top [lindex [lsort -real -index 3 $cuts] end 3]
    set gates {}
    set sds {}
    foreach c $cuts {
        if {[lindex $c 1] > $top - 0.2} { lappend gates $c } else { lappend sds $c }
    }
    set gates [lsort -real -index 0 $gates]
    if {[llength $gates] > 1} {
        lassign [lindex $gates 0] a b
        lassign [lindex $gates end] - - c e
        r metal1 [expr {$x + $a - 0.06}] [expr {$y + $b - 0.03}] [expr {$x + $c + 0.06}] [expr {$y + $e + 0.03}]
    }
    lassign [lindex $gates [expr {[llength $gates] / 2}]] a b c e
    lappend ::terms [list $g [expr {$x + ($a + $c) / 2}] [expr {$y + ($b + $e) / 2}]]
    # a single finger's drops step 0.25 um outwards on metal1, clear of the gate's drop
    set step [expr {[llength $sds] == 2 ? 0.25 : 0.0}]
    set k 0
    foreach c [lsort -real -index 0 $sds] {
        lassign $c a b cc dd
        set xc [expr {$x + ($a + $cc) / 2}]
        set yc [expr {$y + ($b + $dd) / 2}]
        set xt [expr {$k ? $xc + $step : $xc - $step}]
        r metal1 [expr {min($xc, $xt) - 0.115}] [expr {$yc - 0.13}] [expr {max($xc, $xt) + 0.115}] [expr {$yc + 0.13}]
        lappend ::terms [list [expr {$k % 2 ? $d : $s}] $xt $yc]
        incr k
    }
}
# a row of devices from x, each entry: device, name, gate, source, drain
proc row {x y gap devs} {
    foreach {dev name g s d} $devs {
        set hw [halfwidth $dev]
        set x [expr {$x + $hw}]
        mos $dev $name $x $y $g $s $d
        set x [expr {$x + $hw + $gap}]
    }
    return [expr {$x - $gap}]
}
proc res {dev name x y} {
    lassign $dev def cuts
    box 0 0 0 0
    getcell $def 90 child 0 0 parent ${x}um ${y}um
    identify $name
}

# ---- channel: every net a metal3 track, every contact a metal2 drop ------------------------------
proc track {net} { expr {$::ybus - 1.0 * [lsearch $::nets $net]} }
proc route {} {
    upvar #0 lo lo
    foreach net $::nets { set lo($net) 1e9; set hi($net) -1e9 }
    foreach t $::terms {
        lassign $t net x y
        if {[lsearch $::nets $net] < 0} { error "net $net has no track" }
        set yt [track $net]
        via1 $x $y
        r metal2 [expr {$x - 0.16}] [expr {min($y, $yt) - 0.25}] [expr {$x + 0.16}] [expr {max($y, $yt) + 0.25}]
        via2 $x $yt
        set lo($net) [expr {min($lo($net), $x)}]
        set hi($net) [expr {max($hi($net), $x)}]
    }
    foreach net $::nets {
        set yt [track $net]
        r metal3 [expr {$lo($net) - 0.3}] [expr {$yt - 0.25}] [expr {$hi($net) + 0.3}] [expr {$yt + 0.25}]
    }
}

# ---- unit devices --------------------------------------------------------------------------------
set nin   [mkdev nfet_01v8_lvt  w 20    l 6    nf 1   guard 0 topc 1 botc 0]  ;# input pair unit
set ncas  [mkdev nfet_01v8_lvt  w 4     l 2    nf 1   guard 0 topc 1 botc 0]  ;# cascodes, replica
set nib2  [mkdev nfet_01v8_lvt  w 6     l 2    nf 1   guard 0 topc 1 botc 0]  ;# IB diode, upper
set ncat  [mkdev nfet_01v8_lvt  w 2     l 2    nf 1   guard 0 topc 1 botc 0]  ;# catch pair
set ntail [mkdev nfet_01v8      w 2     l 4    nf 1   guard 0 topc 1 botc 0]  ;# tail unit
set nsw   [mkdev nfet_01v8      w 2     l 0.5  nf 1   guard 0 topc 1 botc 0]  ;# switches
set nl2   [mkdev nfet_01v8      w 1     l 2    nf 1   guard 0 topc 1 botc 0]
set nl2x2 [mkdev nfet_01v8      w 1     l 2    nf 2   guard 0 topc 1 botc 0]
set ntr   [mkdev nfet_01v8      w 0.42  l 4    nf 1   guard 0 topc 1 botc 0]
set nts   [mkdev nfet_01v8      w 5     l 4    nf 1   guard 0 topc 1 botc 0]
set nx1   [mkdev nfet_01v8      w 0.42  l 1    nf 1   guard 0 topc 1 botc 0]
set ncl   [mkdev nfet_01v8      w 0.42  l 1    nf 40  guard 0 topc 1 botc 0]  ;# CX clamp, 40 fingers
set nhd   [mkdev nfet_01v8      w 0.42  l 8    nf 1   guard 0 topc 1 botc 0]
set nhc   [mkdev nfet_01v8      w 10    l 10   nf 1   guard 0 topc 1 botc 0]
set ninv  [mkdev nfet_01v8      w 0.42  l 0.5  nf 1   guard 0 topc 1 botc 0]
set pload [mkdev pfet_01v8_lvt  w 8     l 4    nf 1   guard 0 topc 1 botc 0]  ;# mirror load unit
set pl2   [mkdev pfet_01v8      w 1     l 2    nf 1   guard 0 topc 1 botc 0]
set pl2x2 [mkdev pfet_01v8      w 1     l 2    nf 2   guard 0 topc 1 botc 0]
set px1   [mkdev pfet_01v8      w 0.42  l 1    nf 1   guard 0 topc 1 botc 0]
set px5   [mkdev pfet_01v8      w 0.42  l 1    nf 5   guard 0 topc 1 botc 0]
set pinv  [mkdev pfet_01v8      w 0.42  l 0.5  nf 1   guard 0 topc 1 botc 0]
set rlong [mkdev res_xhigh_po_0p35     l 500  guard 0]                          ;# RS, RL, RF strip

# tracks from the row down: the high-impedance nodes nearest, RDY and RDYB last, behind the rails
set nets {GATE CX RG FB REF XD DM IB IBM TD TS S1 S2 P1S P2S Y Z R PA QT QD QE P H ENI VIN GND RDYB RDY}
set yrow  0.0
set ybus  -14.0

# ---- p-channel row: the mirror load D ABBA D, the limit and the hold, in one n-well ---------------
# every device unrotated, poly gates vertical: MSN lies as ldo_pass's pass fingers
set px0 14.0
set x [row $px0 $yrow 1.6 [list \
    $pload XP0 VIN VIN VIN   $pload XMP1A DM P1S DM   $pload XMP2A DM P2S GATE \
    $pload XMP2B DM P2S GATE   $pload XMP1B DM P1S DM   $pload XP5 VIN VIN VIN]]
set x [row [expr {$x + 3.0}] $yrow 1.6 [list \
    $px1 XMSN GATE VIN Y   $pl2 XMPD Z VIN Z   $pl2x2 XMPU Z VIN GATE   $pl2 XMHU Z VIN H \
    $px1 XMPA PA VIN PA   $px5 XMPK PA VIN P   $px1 XMHR RDY VIN H   $pinv XMIP RDY VIN RDYB]]
set px1e $x
r nwell [expr {$px0 - 1.8}] [expr {$yrow - 6.2}] [expr {$px1e + 1.8}] [expr {$yrow + 6.1}]
ring nsd nsc [expr {$px0 - 1.3}] [expr {$yrow - 5.7}] [expr {$px1e + 1.3}] [expr {$yrow + 5.6}]
lappend terms [list VIN [expr {$px0 - 1.0}] [expr {$yrow - 5.4}]]

# ---- n-channel row: tail D ABCBA D, the limit, the catch, the hold -------------------------------
set nx0 [expr {$px1e + 6.0}]
set x [row $nx0 $yrow 1.6 [list \
    $ntail XT0 GND GND GND   $ntail XMT5 IBM GND Y   $ntail XMT1 IBM GND TD   $ntail XMT2 IBM GND TD \
    $ntail XMB IBM GND IBM   $ntail XMT3 IBM GND TD   $ntail XMT4 IBM GND TD   $ntail XMTT IBM GND QD \
    $ntail XT8 GND GND GND]]
set x [row [expr {$x + 1.6}] $yrow 1.6 [list \
    $nsw XMS ENI TD TS   $nts XMTS IBM GND P   $ntr XMTR IBM GND R   $nhd XMHD IBM GND H \
    $nl2 XMYD Y GND Y   $nl2x2 XMY Y GND Z   $nx1 XMNX P GND P   $ncl XMCL P GND CX \
    $nsw XMSC RDY QE QT   $nsw XMHS H QD QE   $nhc XMHC H GND GND   $ninv XMIN RDY GND RDYB]]

# ---- n-channel lvt: catch pair, cascodes, input pair D ABBA ABBA ABBA ABBA D, RF's switch --------
set x [row [expr {$x + 1.6}] $yrow 1.6 [list \
    $ncat XMA CX QT PA   $ncat XMBB R QT VIN   $ncas XMCR IB R VIN   $nib2 XMB2 IB IBM IB \
    $ncas XMC1 IB CX GATE   $ncas XMC2 IB XD DM]]
set x [row [expr {$x + 1.6}] $yrow 1.6 [list $nin XD0 GND GND GND]]
foreach u {A B B A A B B A A B B A A B B A} k {0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7} {
    if {$u eq "A"} {
        set x [row [expr {$x + 1.6}] $yrow 1.6 [list $nin XM1$k RG S1 CX]]
    } else {
        set x [row [expr {$x + 1.6}] $yrow 1.6 [list $nin XM2$k FB S2 XD]]
    }
}
set x [row [expr {$x + 1.6}] $yrow 1.6 [list $nin XD17 GND GND GND  $ninv XMRS RDYB RG REF]]
set nx1e $x
# substrate ring around the n-channel row, every n-diffusion within reach of a tap (LU.2)
ring psd psc [expr {$nx0 - 1.3}] [expr {$yrow - 11.6}] [expr {$nx1e + 1.3}] [expr {$yrow + 11.8}]
lappend terms [list GND [expr {$nx0 - 1.0}] [expr {$yrow - 11.3}]]

# ---- resistor blocks: heads on the left, stubs out to rising drops -------------------------------
proc sy {blk i} { expr {$::by($blk) + 0.83 * $i} }
proc bridge {blk x i j} {
    r metal1 [expr {$x - 0.2}] [expr {[sy $blk $i] - 0.125}] [expr {$x + 0.2}] [expr {[sy $blk $j] + 0.125}]
}
proc stub {blk i net xh xe} {
    r metal1 [expr {min($xe, $xh) - 0.16}] [expr {[sy $blk $i] - 0.125}] [expr {max($xe, $xh) + 0.16}] [expr {[sy $blk $i] + 0.125}]
    lappend ::terms [list $net $xe [sy $blk $i]]
}
set xl 10.0                         ;# left heads of both blocks
set xrf [expr {$xl + 2 * 252.05}]   ;# right heads

# ---- RL1, RS1, RS2, RL2: one 500 um strip each, mirrored about the middle, dummy ends -------------
# whole strips, not series segments: a segmented RL took a false point at power-up (failures 89)
set by(s) [expr {$ybus - [llength $nets] - 16.0}]
for {set i 0} {$i < 6} {incr i} { res $rlong XRS$i [expr {$xl + 252.05}] [sy s $i] }
foreach {i left right k} {1 VIN P1S 1  2 TS S1 2  3 TS S2 3  4 VIN P2S 4} {
    stub s $i $left $xl [expr {$xl - 0.9 * $k}]
    stub s $i $right $xrf [expr {$xrf + 2.0 + 0.9 * $k}]   ;# clear of RG's drop at xrf + 1
}
# dummies: both heads to the block's ring
r metal1 [expr {$xl + 0.3}] [expr {[sy s 0] - 2.1}] [expr {$xl + 0.7}] [sy s 0]
r metal1 [expr {$xrf - 0.7}] [expr {[sy s 0] - 2.1}] [expr {$xrf - 0.3}] [sy s 0]
r metal1 [expr {$xl + 0.3}] [sy s 5] [expr {$xl + 0.7}] [expr {[sy s 5] + 2.1}]
r metal1 [expr {$xrf - 0.7}] [sy s 5] [expr {$xrf - 0.3}] [expr {[sy s 5] + 2.1}]
ring psd psc [expr {$xl - 8.6}] [expr {[sy s 0] - 2.6}] [expr {$xrf + 8.1}] [expr {[sy s 5] + 2.6}]
lappend terms [list GND [expr {$xl - 8.3}] [expr {[sy s 5] + 2.3}]]

# ---- RF: 35 strips of 500 um in series in a ring of its own, dummies 0 and 36 ---------------------
# REF on strip 1's left head, RG on strip 35's right head, under the input pair
set by(f) [expr {[sy s 0] - 7.0 - 0.83 * 36}]
for {set i 0} {$i < 37} {incr i} { res $rlong XRF$i [expr {$xl + 252.05}] [sy f $i] }
for {set i 1} {$i < 35} {incr i 2} { bridge f [expr {$xrf - 0.5}] $i [expr {$i + 1}] }
for {set i 2} {$i < 35} {incr i 2} { bridge f [expr {$xl + 0.5}] $i [expr {$i + 1}] }
stub f 1 REF $xl [expr {$xl - 9.0}]
set xrg [expr {max($xrf + 1.0, $nx1e + 2.5)}]
stub f 35 RG $xrf $xrg
r metal1 [expr {$xl + 0.3}] [expr {[sy f 0] - 2.1}] [expr {$xl + 0.7}] [sy f 0]
r metal1 [expr {$xrf - 0.7}] [expr {[sy f 0] - 2.1}] [expr {$xrf - 0.3}] [sy f 0]
r metal1 [expr {$xl + 0.3}] [sy f 36] [expr {$xl + 0.7}] [expr {[sy f 36] + 2.1}]
r metal1 [expr {$xrf - 0.7}] [sy f 36] [expr {$xrf - 0.3}] [expr {[sy f 36] + 2.1}]
ring psd psc [expr {$xl - 10.2}] [expr {[sy f 0] - 2.6}] [expr {$xrg + 1.5}] [expr {[sy f 36] + 2.6}]
lappend terms [list GND [expr {$xl - 9.9}] [expr {[sy f 36] + 2.3}]]

route

# ---- ports on their tracks -----------------------------------------------------------------------
foreach p {VIN GND RDY IB REF FB GATE CX ENI} {
    set yt [track $p]
    box [q [expr {$lo($p) - 0.3}]]um [q [expr {$yt - 0.25}]]um [q [expr {$lo($p) + 0.2}]]um [q [expr {$yt + 0.25}]]um
    label $p c metal3
    port make
}

# ---- output --------------------------------------------------------------------------------------
select top cell
writeall force
gds write ldo_ea
quit -noprompt
