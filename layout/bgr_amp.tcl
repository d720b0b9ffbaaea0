# ==================================================================================================
# bgr_amp.tcl  bandgap amplifier: common-centroid pair, interdigitated load
# ==================================================================================================
units microns
snap internal
drc off
cellname create bgr_amp
load bgr_amp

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
# place a device's origin at (x, y); MOS contacts come back as gate, left and right
set ::terms {}
proc mos {dev name x y nets} {
    lassign $dev def cuts
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    set cuts [lsort -real -index 3 $cuts]
    set g [lindex $cuts end]
    set sd [lsort -real -index 0 [lrange $cuts 0 end-1]]
    foreach c [list $g [lindex $sd 0] [lindex $sd end]] net $nets {
        lassign $c a b cc d
        lappend ::terms [list $net [expr {$x + ($a + $cc) / 2}] [expr {$y + ($b + $d) / 2}]]
    }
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

# ---- unit devices, nets of the channel -----------------------------------------------------------
set nlvt  [mkdev nfet_01v8_lvt      w 8     l 16   nf 1 guard 0 topc 1 botc 0]  ;# input pair
set plvt  [mkdev pfet_01v8_lvt      w 4     l 20   nf 1 guard 0 topc 1 botc 0]  ;# load
set ntail [mkdev nfet_01v8          w 2     l 20   nf 1 guard 0 topc 1 botc 0]  ;# tail mirror
set noff  [mkdev nfet_01v8          w 0.42  l 1    nf 1 guard 0 topc 1 botc 0]  ;# off switch
set runit [mkdev res_xhigh_po_0p35          l 536       guard 0]                ;# load resistor segment

set nets {VIN SL1 SL2 DIO OUT INP INN TAIL IB EN_B GND}
set yrow  5.0                       ;# device row
set ybus  -3.0                      ;# top track of the channel

# ---- load M3, M4 and dummies in an n-well with its own ring (D A B D), sources on the left --------
set x 6.0
set px0 $x
foreach {n g s d} {P0 VIN VIN VIN  M3 DIO SL1 DIO  M4 DIO SL2 OUT  P3 VIN VIN VIN} {
    set x [expr {$x + 10.47}]
    mos $plvt X$n $x $yrow [list $g $s $d]
    set x [expr {$x + 10.47 + 1.6}]
}
set px1 [expr {$x - 1.6}]
r nwell [expr {$px0 - 1.8}] [expr {$yrow - 4.2}] [expr {$px1 + 1.8}] [expr {$yrow + 4.1}]
ring nsd nsc [expr {$px0 - 1.3}] [expr {$yrow - 3.7}] [expr {$px1 + 1.3}] [expr {$yrow + 3.6}]
lappend terms [list VIN [expr {$px0 - 1.0}] [expr {$yrow - 3.4}]]

# ---- input pair M1 (A), M2 (B): D ABBA D ---------------------------------------------------------
set x [expr {$px1 + 4.0}]
foreach {n g s d} {N0 GND GND GND  M1A INP OUT TAIL  M2A INN TAIL DIO  M2B INN DIO TAIL
                   M1B INP TAIL OUT  N5 GND GND GND} {
    set x [expr {$x + 8.29}]
    mos $nlvt X$n $x $yrow [list $g $s $d]
    set x [expr {$x + 8.29 + 1.6}]
}

# ---- tail mirror M5 (A), M6 (B): D ABBA D, and the off switch M8 ---------------------------------
set x [expr {$x + 1.0}]
foreach {n g s d} {T0 GND GND GND  M5A IB GND TAIL  M6A IB IB GND  M6B IB GND IB
                   M5B IB TAIL GND  T5 GND GND GND} {
    set x [expr {$x + 10.29}]
    mos $ntail X$n $x $yrow [list $g $s $d]
    set x [expr {$x + 10.29 + 1.6}]
}
set x [expr {$x + 0.79}]
mos $noff XM8 $x $yrow {EN_B IB GND}
set xrow1 [expr {$x + 0.79}]

# ---- load resistors RL1 (A), RL2 (B): 8 segments each, D ABBA ABBA ABBA ABBA D -------------------
# segments 0 and 17 dummies; each chain starts and ends on the left
set bx 274.0
set by [expr {$ybus - [llength $nets] - 18.0}]
for {set i 0} {$i < 18} {incr i} { res $runit XR$i $bx [expr {$by + 0.83 * $i}] }
set xl [expr {$bx - 270.05}]        ;# left heads
set xr [expr {$bx + 270.05}]        ;# right heads
proc sy {i} { expr {$::by + 0.83 * $i} }
proc bridge {x i j} {
    r metal1 [expr {$x - 0.2}] [expr {[sy $i] - 0.125}] [expr {$x + 0.2}] [expr {[sy $j] + 0.125}]
}
proc jump {x i j} {
    via1 $x [sy $i]
    via1 $x [sy $j]
    r metal2 [expr {$x - 0.16}] [expr {[sy $i] - 0.13}] [expr {$x + 0.16}] [expr {[sy $j] + 0.13}]
}
foreach {i j} {4 5  8 9  12 13} { bridge [expr {$xl + 0.5}] $i $j }
foreach {i j} {3 6  7 10  11 14} { jump [expr {$xl + 1.5}] $i $j }
foreach {i j} {2 3  6 7  10 11  14 15} { bridge [expr {$xr - 0.5}] $i $j }
foreach {i j} {1 4  5 8  9 12  13 16} { jump [expr {$xr - 1.5}] $i $j }
foreach {i net k} {1 VIN 1  2 VIN 2  15 SL2 3  16 SL1 4} {
    set xe [expr {$xl - 0.9 * $k}]
    r metal1 [expr {$xe - 0.16}] [expr {[sy $i] - 0.125}] $xl [expr {[sy $i] + 0.125}]
    lappend terms [list $net $xe [sy $i]]
}
# dummies: both heads to ground
r metal1 [expr {$xl + 0.3}] [expr {$by - 2.0}] [expr {$xl + 0.7}] [sy 0]
r metal1 [expr {$xr - 0.7}] [expr {$by - 2.0}] [expr {$xr - 0.3}] [sy 0]
lappend terms [list GND [expr {$xl + 1.5}] [sy 17]] [list GND [expr {$xr - 1.5}] [sy 17]]

# ---- outer substrate ring (ground) and the channel -----------------------------------------------
set gx0 [expr {$xl - 6.0}]
set gx1 [expr {max($xr, $xrow1) + 2.5}]
ring psd psc $gx0 [expr {$by - 2.6}] $gx1 [expr {$yrow + 6.0}]
lappend terms [list GND [expr {$gx0 + 0.3}] [track GND]]
route

# ---- ports on their tracks -----------------------------------------------------------------------
foreach p {VIN GND EN_B INP INN OUT IB} {
    set yt [track $p]
    box [q [expr {$lo($p) - 0.3}]]um [q [expr {$yt - 0.25}]]um [q [expr {$lo($p) + 0.2}]]um [q [expr {$yt + 0.25}]]um
    label $p c metal3
    port make
}

# ---- output --------------------------------------------------------------------------------------
select top cell
writeall force
gds write bgr_amp
quit -noprompt
