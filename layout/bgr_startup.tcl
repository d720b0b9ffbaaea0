# ==================================================================================================
# bgr_startup.tcl  bandgap start-up: detector, kick, delay
# ==================================================================================================
units microns
snap internal
drc off
cellname create bgr_startup
load bgr_startup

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
proc via3 {x y} {
    r metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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
# generated once; contacts read back from the .mag it writes
proc mkdev {type layer args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type TMP {*}$args
    select cell TMP
    set def [instance list celldef TMP]
    delete
    writeall force $def
    set f [open $def.mag]
    set scale 0.01
    set cur ""
    set cuts {}
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
        if {[regexp {^<< (\S+) >>} $line -> cur]} continue
        if {$cur eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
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
        lappend ::terms [list $net [expr {$x + ($a + $cc) / 2}] [expr {$y + ($b + $d) / 2}] m1]
    }
}
proc halfwidth {dev} { expr {[lindex [lsort -real -index 2 [lindex $dev 1]] end 2] + 0.3} }
# MIM: bottom plate (metal3) dropped below the plate, top plate (metal4) lifted above it
proc mim {dev name x y top bot} {
    lassign $dev def cuts
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    lassign [lindex $cuts 0] a b c d
    set xt [expr {$x + ($a + $c) / 2}]
    set yt [expr {$y + $d + 2.2}]
    r metal4 [expr {$xt - 0.3}] [expr {$y + $d - 1.0}] [expr {$xt + 0.3}] [expr {$yt + 0.3}]
    via3 $xt $yt
    lappend ::terms [list $top [expr {$xt - 0.8}] $yt m3]
    r metal3 [expr {$xt - 1.1}] [expr {$yt - 0.3}] $xt [expr {$yt + 0.3}]
    set xb [expr {$x + $c + 0.4}]
    set yb [expr {$y + $b - 0.9}]
    r metal3 [expr {$xb - 0.3}] [expr {$yb - 0.3}] [expr {$xb + 0.3}] [expr {$y + $b}]
    lappend ::terms [list $bot $xb $yb m3]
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
        lassign $t net x y kind
        set yt [track $net]
        if {$kind eq "m3"} { via2 $x $y } else { via1 $x $y }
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
set phvt [mkdev pfet_01v8_hvt     viali         w 0.42  l 20       nf 1  guard 0 topc 1 botc 0]
set p2   [mkdev pfet_01v8         viali         w 0.42  l 2        nf 1  guard 0 topc 1 botc 0]
set p8   [mkdev pfet_01v8         viali         w 0.42  l 8        nf 1  guard 0 topc 1 botc 0]
set n4   [mkdev nfet_01v8         viali         w 0.42  l 4        nf 1  guard 0 topc 1 botc 0]
set n2   [mkdev nfet_01v8         viali         w 0.42  l 2        nf 1  guard 0 topc 1 botc 0]
set n8   [mkdev nfet_01v8         viali         w 0.42  l 8        nf 1  guard 0 topc 1 botc 0]
set ncap [mkdev nfet_01v8         viali         w 10    l 20       nf 1  guard 0 topc 1 botc 0]
set cd   [mkdev cap_mim_m3_1      mimcapcontact w 5     l 5]
set cx   [mkdev cap_mim_m3_1      mimcapcontact w 10    l 10]
# strip lengths: the extracted length, bends included, equals the schematic's
set rd   [mkdev res_xhigh_po_0p35 xpolycontact          l 296.16   nx 48 snake 1 guard 0]
set rdl  [mkdev res_xhigh_po_0p35 xpolycontact          l 307.78   nx 22 snake 1 guard 0]
set rk   [mkdev res_xhigh_po_0p35 xpolycontact          l 338.265  nx 4  snake 1 guard 0]
set rlo  [mkdev res_xhigh_po_0p35 viali                 l 296                guard 0]  ;# dummy strip 0
set rhi  [mkdev res_xhigh_po_0p35 viali                 l 338                guard 0]  ;# dummy strip 75

set nets {VIN GND ENI IB_DET X XP XB KB N3 K OKB N6 DC DL DLB N8S P8S REF_OK KD VG VA}
set ybus -3.0                       ;# top track of the channel
proc row {x y gap devs} {
    foreach {dev name g s d} $devs {
        set hw [halfwidth $dev]
        set x [expr {$x + $hw}]
        mos $dev $name $x $y [list $g $s $d]
        set x [expr {$x + $hw + $gap}]
    }
    return [expr {$x - $gap}]
}

# ---- p-channel devices in one n-well with its own ring; the hvt detector pair apart --------------
set px0 6.0
set x [row $px0 0 1.6 [list $phvt XP1 IB_DET X XP  $phvt XP1B IB_DET XP VIN]]
set x [row [expr {$x + 3.0}] 0 1.6 [list \
    $p2 XP2 X VIN XB   $p2 XP3 X KB VIN   $p2 XP4 ENI VIN KB   $p2 XP5 KB K VIN \
    $p2 XP6 XB VIN OKB  $p2 XP7 ENI OKB VIN  $p2 XPC OKB VIN DC \
    $p8 XP8 DL DLB P8S  $p8 XP8B DL P8S VIN  $p2 XP9 DLB VIN REF_OK]]
set px1 $x
r nwell [expr {$px0 - 1.8}] -2.2 [expr {$px1 + 1.8}] 2.6
ring nsd nsc [expr {$px0 - 1.3}] -1.7 [expr {$px1 + 1.3}] 2.1
lappend terms [list VIN [expr {$px0 - 1.0}] -1.4 m1]

# ---- n-channel devices: detector, gates, delay, kick ---------------------------------------------
set nx0 [expr {$px1 + 4.0}]
set x [row $nx0 0 1.6 [list \
    $n4 XN1 IB_DET X GND   $n2 XN2 X GND XB   $n2 XN3 X KB N3   $n2 XN4 ENI N3 GND \
    $n2 XN5 KB GND K   $n2 XN6 XB OKB N6   $n2 XN7 ENI N6 GND   $n2 XNC OKB GND DL \
    $n8 XN8 DL DLB N8S  $n8 XN8B DL N8S GND  $n2 XN9 DLB GND REF_OK  $n8 XNK K KD VA]]
# a substrate tie along the row, within reach of every n-diffusion (LU.2)
proc ptie {x0 x1 y xt} {
    foreach l {psd locali metal1} { r $l $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}] }
    foreach l {psc viali} { r $l [expr {$x0 + 0.2}] [expr {$y - 0.13}] [expr {$x1 - 0.2}] [expr {$y + 0.13}] }
    lappend ::terms [list GND $xt $y m1]
}
ptie $nx0 [expr {$x + 0.9}] 1.8 [expr {$x + 0.6}]
# CDL: the delay capacitor, four 10/20 gates on DL
set x0cdl [expr {$x + 1.6}]
set x [row $x0cdl 5.0 1.6 [list \
    $ncap XCDLA DL GND GND  $ncap XCDLB DL GND GND  $ncap XCDLC DL GND GND  $ncap XCDLD DL GND GND]]

ptie [expr {$x0cdl - 0.6}] $x -1.2 [expr {$x0cdl - 0.3}]

# ---- MIM capacitors: CD on the detector node, CX from VIN to X -----------------------------------
mim $cd XCD [expr {$x + 6.0}] 3.5 IB_DET GND
mim $cx XCX [expr {$x + 20.0}] 6.0 VIN X
set xrow1 [expr {$x + 28.0}]

# ---- resistors: RD, RDL and RK as serpentines of unit strips, a dummy strip at each end ----------
# strips: 0 dummy, RD 1-48, RDL 49-70, RK 71-74, 75 dummy; the left ends line up
set by [expr {$ybus - [llength $nets] - 0.83 * 76 - 1.0}]
set bl 4.0
proc sy {i} { expr {$::by + 0.83 * $i} }
proc snake {dev name first n} {
    lassign $dev def cuts
    set ymin [lindex [lsort -real -index 1 $cuts] 0 1]
    set X [expr {$::bl - $ymin}]
    set Y [sy [expr {$first + ($n - 1) / 2.0}]]
    box 0 0 0 0
    getcell $def 90 child 0 0 parent ${X}um ${Y}um
    identify $name
    set heads {}
    foreach c $cuts {
        lassign $c x0 y0 x1 y1
        set yc [expr {$Y - ($x0 + $x1) / 2}]
        r viali   [expr {$X + $y0 + 0.085}] [expr {$yc - 0.095}] [expr {$X + $y1 - 0.085}] [expr {$yc + 0.095}]
        r metal1  [expr {$X + $y0 + 0.025}] [expr {$yc - 0.125}] [expr {$X + $y1 - 0.025}] [expr {$yc + 0.125}]
        lappend heads [expr {round(($yc - $::by) / 0.83)}]
    }
    return [lsort -integer $heads]
}
foreach {dev name first n} [list $rd XRD 1 48  $rdl XRDL 49 22  $rk XRK 71 4] {
    set heads [snake $dev $name $first $n]
    if {$heads ne [list $first [expr {$first + $n - 1}]]} {
        error "$name: contacts on strips $heads, not on $first and [expr {$first + $n - 1}]"
    }
}
res $rlo XR0 [expr {$bl + 296 / 2.0 + 2.05}] [sy 0]
res $rhi XR75 [expr {$bl + 338 / 2.0 + 2.05}] [sy 75]
set right0  [expr {$bl + 296 + 4.1}]
set right75 [expr {$bl + 338 + 4.1}]
foreach {i net k} {48 IB_DET 1  49 DC 2  70 DL 3  71 VG 4  74 KD 5} {
    set xe [expr {$bl - 0.9 * $k}]
    r metal1 [expr {$xe - 0.16}] [expr {[sy $i] - 0.125}] [expr {$bl + 0.1}] [expr {[sy $i] + 0.125}]
    lappend terms [list $net $xe [sy $i] m1]
}
# RD's grounded end and the dummies: to the ring or the ground track
r metal1 [expr {$bl + 0.3}] [expr {$by - 2.0}] [expr {$bl + 0.7}] [expr {[sy 1] + 0.125}]
r metal1 [expr {$right0 - 0.7}] [expr {$by - 2.0}] [expr {$right0 - 0.3}] [sy 0]
lappend terms [list GND [expr {$bl + 1.5}] [sy 75] m1] [list GND [expr {$right75 - 1.5}] [sy 75] m1]

# ---- outer substrate ring (ground) and the channel -----------------------------------------------
set gx0 [expr {$bl - 6.0}]
set gx1 [expr {max($right75, $xrow1) + 2.5}]
ring psd psc $gx0 [expr {$by - 2.6}] $gx1 16.0
lappend terms [list GND [expr {$gx0 + 0.3}] [track GND] m1]
route

# ---- ports on their tracks -----------------------------------------------------------------------
foreach p {VIN GND ENI VG VA IB_DET REF_OK} {
    set yt [track $p]
    box [q [expr {$lo($p) - 0.3}]]um [q [expr {$yt - 0.25}]]um [q [expr {$lo($p) + 0.2}]]um [q [expr {$yt + 0.25}]]um
    label $p c metal3
    port make
}

# ---- output --------------------------------------------------------------------------------------
select top cell
writeall force
gds write bgr_startup
quit -noprompt
