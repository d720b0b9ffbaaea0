# ==================================================================================================
# pg_comp.tcl  power-good comparator: pair, mirrors, delay, gate
# ==================================================================================================
units microns
snap internal
drc off
cellname create pg_comp
load pg_comp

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
    set at {}
    foreach c [list $g [lindex $sd 0] [lindex $sd end]] {
        lassign $c a b cc d
        lappend at [expr {$x + ($a + $cc) / 2}] [expr {$y + ($b + $d) / 2}]
    }
    lassign $at gx gy lx ly rx ry
    # a short gate's drop would run 0.08 um from its drain's: the gate leaves on metal1 to the right
    if {$rx - $gx < 0.6} {
        set xj [expr {$rx + 0.75}]
        r metal1 [expr {$gx - 0.25}] [expr {$gy - 0.13}] [expr {$xj + 0.16}] [expr {$gy + 0.13}]
        set gx $xj
    }
    foreach {tx ty} [list $gx $gy $lx $ly $rx $ry] net $nets {
        lappend ::terms [list $net $tx $ty m1]
    }
}
# a long device turned a quarter clockwise: gate on the right, the generator's left contact on
# top, its right contact below; the upper contact leaves on metal1 to the left of the diffusion
proc mosr {dev name x y nets} {
    lassign $dev def cuts
    box 0 0 0 0
    getcell $def 90 child 0 0 parent ${x}um ${y}um
    identify $name
    set cuts [lsort -real -index 3 $cuts]
    set g [lindex $cuts end]
    set sd [lsort -real -index 0 [lrange $cuts 0 end-1]]
    set at {}
    foreach c [list $g [lindex $sd 0] [lindex $sd end]] {
        lassign $c a b cc d
        lappend at [expr {$x + ($b + $d) / 2}] [expr {$y - ($a + $cc) / 2}]
    }
    lassign $at gx gy tx ty bx by
    # the gate's via at the end of its strip that faces the net's channel
    lassign $g a b cc d
    if {[lsearch $::upper [lindex $nets 0]] >= 0} {
        set gy [expr {$y - $a - 0.2}]
    } else {
        set gy [expr {$y - $cc + 0.2}]
    }
    lassign [lindex $sd 0] a b cc d
    set xj [expr {$x + $b - 0.75}]
    r metal1 [expr {$xj - 0.16}] [expr {$ty - 0.115}] [expr {$x + 0.1}] [expr {$ty + 0.115}]
    foreach {px py} [list $gx $gy $xj $ty $bx $by] net $nets {
        lappend ::terms [list $net $px $py m1]
    }
}
proc halfwidth {dev} { expr {[lindex [lsort -real -index 2 [lindex $dev 1]] end 2] + 0.3} }
# turned: from the left jog to the gate contact's outer edge
proc halfwidthr {dev} {
    set cuts [lindex $dev 1]
    set gtop [lindex [lsort -real -index 3 $cuts] end 3]
    set sdlo [lindex [lsort -real -index 1 $cuts] 0 1]
    expr {max($gtop + 0.4, -$sdlo + 1.0)}
}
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

# ---- channels: a metal3 track a net, below the row; the slow nodes' tracks above it --------------
proc track {net} {
    set k [lsearch $::upper $net]
    if {$k >= 0} { return [expr {$::yup + 2.0 * $k}] }
    expr {$::ybus - 1.0 * [lsearch $::nets $net]}
}
proc route {} {
    upvar #0 lo lo
    foreach net [concat $::nets $::upper] { set lo($net) 1e9; set hi($net) -1e9 }
    foreach t $::terms {
        lassign $t net x y kind
        set yt [track $net]
        if {$kind eq "m3"} { via2 $x $y } else { via1 $x $y }
        r metal2 [expr {$x - 0.16}] [expr {min($y, $yt) - 0.25}] [expr {$x + 0.16}] [expr {max($y, $yt) + 0.25}]
        via2 $x $yt
        set lo($net) [expr {min($lo($net), $x)}]
        set hi($net) [expr {max($hi($net), $x)}]
    }
    foreach net [concat $::nets $::upper] {
        set yt [track $net]
        r metal3 [expr {$lo($net) - 0.3}] [expr {$yt - 0.25}] [expr {$hi($net) + 0.3}] [expr {$yt + 0.25}]
    }
}
proc row {x y gap devs} {
    foreach {dev name g s d} $devs {
        if {[string match *:r $name]} {
            set name [string range $name 0 end-2]
            set hw [halfwidthr $dev]
            set x [expr {$x + $hw}]
            mosr $dev $name $x $y [list $g $s $d]
        } else {
            set hw [halfwidth $dev]
            set x [expr {$x + $hw}]
            mos $dev $name $x $y [list $g $s $d]
        }
        set x [expr {$x + $hw + $gap}]
    }
    return [expr {$x - $gap}]
}
proc well {x0 x1} {
    r nwell [expr {$x0 - 1.8}] -6.0 [expr {$x1 + 1.8}] 6.0
    ring nsd nsc [expr {$x0 - 1.3}] -5.5 [expr {$x1 + 1.3}] 5.4
    lappend ::terms [list VIN [expr {$x0 - 1.0}] -5.2 m1]
}
# a substrate tie above an n-channel group, within reach of every n-diffusion (LU.2)
proc ptie {x0 x1 y xt} {
    foreach l {psd locali metal1} { r $l $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}] }
    foreach l {psc viali} { r $l [expr {$x0 + 0.2}] [expr {$y - 0.13}] [expr {$x1 - 0.2}] [expr {$y + 0.13}] }
    lappend ::terms [list GND $xt $y m1]
}

# ---- unit devices, nets of the channels ----------------------------------------------------------
set p8   [mkdev pfet_01v8         viali         w 2     l 8        nf 1  guard 0 topc 1 botc 0]
set p57  [mkdev pfet_01v8         viali         w 2     l 5.7      nf 1  guard 0 topc 1 botc 0]
set p20  [mkdev pfet_01v8         viali         w 0.42  l 20       nf 1  guard 0 topc 1 botc 0]
set pa   [mkdev pfet_01v8         viali         w 0.42  l 0.5      nf 1  guard 0 topc 1 botc 0]
set pb   [mkdev pfet_01v8         viali         w 0.84  l 0.5      nf 1  guard 0 topc 1 botc 0]
set pc   [mkdev pfet_01v8         viali         w 2     l 0.5      nf 1  guard 0 topc 1 botc 0]
set pd   [mkdev pfet_01v8         viali         w 6     l 0.5      nf 1  guard 0 topc 1 botc 0]
set p1   [mkdev pfet_01v8         viali         w 0.42  l 1        nf 1  guard 0 topc 1 botc 0]
set nlvt [mkdev nfet_01v8_lvt     viali         w 2     l 4        nf 1  guard 0 topc 1 botc 0]
set n8   [mkdev nfet_01v8         viali         w 1     l 8        nf 1  guard 0 topc 1 botc 0]
set na   [mkdev nfet_01v8         viali         w 0.42  l 0.5      nf 1  guard 0 topc 1 botc 0]
set nb   [mkdev nfet_01v8         viali         w 0.84  l 0.5      nf 1  guard 0 topc 1 botc 0]
set nc   [mkdev nfet_01v8         viali         w 1     l 0.5      nf 1  guard 0 topc 1 botc 0]
set n1   [mkdev nfet_01v8         viali         w 0.42  l 1        nf 1  guard 0 topc 1 botc 0]
set n2   [mkdev nfet_01v8         viali         w 0.42  l 2        nf 1  guard 0 topc 1 botc 0]
set n4   [mkdev nfet_01v8         viali         w 0.42  l 4        nf 1  guard 0 topc 1 botc 0]
set ncap [mkdev nfet_01v8_lvt     viali         w 15    l 15       nf 1  guard 0 topc 1 botc 0]
set cpgb [mkdev cap_mim_m3_1      mimcapcontact w 10    l 10]

# DH, OUTA, CMPB and the loads' gates move on nanoamperes when PG falls: tracks above the row,
# 2 um apart, reached from the turned devices' upper contacts
set upper {DH OUTA CMPB DB DA}
set yup   7.5
# the inputs lie at the lower channel's foot, between quiet tracks, away from PG and the logic
set nets  {RDY RDYN RDYD PG PGB X1 X2 DLY SW SX SY DC CMP NB TAIL IB VIN INN GND INP}
set ybus  -7.5                      ;# top track of the lower channel

# ---- hysteresis units MPOH, dummies at the ends --------------------------------------------------
# a name ending in :r: the device turned, its length upright
set x0 6.0
set x [row $x0 0 0.8 [list $p57 XPH0:r VIN VIN VIN \
    $p57 XMPOH1:r DA DH VIN  $p57 XMPOH2:r DA DH VIN  $p57 XMPOH3:r DA DH VIN \
    $p57 XMPOH4:r DA DH VIN  $p57 XMPOH5:r DA DH VIN  $p57 XPH6:r VIN VIN VIN]]
well $x0 $x

# ---- stage 1's output: hysteresis switch, INN side's mirror, RDY's pull-down, stages 2 and 3 -----
set xn [expr {$x + 4.0}]
set x [row $xn 0 0.8 [list $na XMSH PG OUTA DH \
    $n8 XNN0:r GND GND GND  $n8 XMNOA:r NB OUTA GND  $n8 XMNNB:r NB NB GND  $n8 XNN3:r GND GND GND \
    $n1 XMNRO RDYN GND OUTA  $n2 XMN2S OUTA GND CMPB  $n1 XMN3S CMPB GND CMP]]
ptie [expr {$xn - 1.3}] $x 5.6 [expr {$xn - 1.0}]

# ---- loads and their copies, each DA device mirrored by its DB partner; stage 2's preset --------
set xp [expr {$x + 4.0}]
set x [row $xp 0 0.8 [list $p8 XPL0:r VIN VIN VIN \
    $p8 XMPOA:r DA OUTA VIN  $p8 XMP3L:r DA CMP VIN  $p8 XMPDA:r DA DA VIN \
    $p8 XMPDB:r DB DB VIN    $p8 XMP2L:r DB CMPB VIN $p8 XMPOB:r DB NB VIN  $p8 XPL7:r VIN VIN VIN \
    $p1 XMPRO RDY VIN CMPB]]
well $xp $x

# ---- input pair M1 (A), M2 (B) as D ABBA D, drains above; bias mirror on one centroid ----------
# B0 four units, B1 two, B2 one; every unit's source above
set xn [expr {$x + 4.0}]
set x [row $xn 0 0.8 [list $nlvt XNP0:r GND GND GND \
    $nlvt XM1A:r INP DA TAIL  $nlvt XM2A:r INN DB TAIL  $nlvt XM2B:r INN DB TAIL  $nlvt XM1B:r INP DA TAIL \
    $nlvt XNP5:r GND GND GND \
    $n8 XNB0:r GND GND GND \
    $n8 XMB0A:r IB GND IB  $n8 XMB0B:r IB GND IB  $n8 XMB1A:r IB GND TAIL  $n8 XMB2:r IB GND DC \
    $n8 XMB1B:r IB GND TAIL  $n8 XMB0C:r IB GND IB  $n8 XMB0D:r IB GND IB  $n8 XNB8:r GND GND GND]]
ptie [expr {$xn - 1.3}] $x 5.6 [expr {$xn - 1.0}]

# ---- RDY inverter, NAND's pull-ups, output, reset buffer and switch, Schmitt ---------------------
set xp [expr {$x + 4.0}]
set x [row $xp 0 1.6 [list \
    $pb XMPRI RDY VIN RDYN \
    $pa XMPA1 CMP VIN PGB    $pa XMPA2 RDY PGB VIN    $pa XMPA3 DLY VIN PGB \
    $pc XMPO PGB VIN PG      $pc XMPRD RDYN VIN RDYD  $pd XMRST RDYD VIN DC \
    $p20 XMS0 DC VIN SW      $p20 XMS1 DC SW SX       $p20 XMS2 DC SX DLY   $p1 XMS3 DLY SX GND]]
well $xp $x

# ---- RDY's inverter, NAND, output, reset buffer, Schmitt -----------------------------------------
set xn [expr {$x + 4.0}]
set x [row $xn 0 1.6 [list \
    $na XMNRI RDY GND RDYN   $nb XMNA1 CMP PGB X1     $nb XMNA2 RDY X1 X2      $nb XMNA3 DLY X2 GND \
    $nc XMNO PGB GND PG      $nc XMNRD RDYN GND RDYD  $na XMDR RDYN GND DLY \
    $n4 XMS4 DC GND SY       $n4 XMS5 DC SY DLY       $n1 XMS6 DLY SY VIN]]
ptie [expr {$xn - 1.3}] $x 5.6 [expr {$xn - 1.0}]

# ---- CDLY: MCAP, gate on DC; CPGB: VIN (top plate) to PGB ----------------------------------------
set x0cap [expr {$x + 1.6}]
set x [row $x0cap 2.0 1.6 [list $ncap XMCAP DC GND GND]]
ptie [expr {$x0cap - 1.3}] $x -6.6 [expr {$x0cap - 1.0}]
mim $cpgb XCPGB [expr {$x + 8.0}] -1.0 VIN PGB
set xrow1 [expr {$x + 20.0}]

# ---- outer substrate ring (ground) and the channels ----------------------------------------------
set gx0 [expr {$x0 - 4.0}]
set gx1 [expr {$xrow1 + 2.5}]
ring psd psc $gx0 [expr {$ybus - [llength $nets] - 1.5}] $gx1 [expr {$yup + 2.0 * [llength $upper] + 1.0}]
lappend terms [list GND [expr {$gx0 + 0.3}] [track GND] m1]
route

# ---- ports on their tracks -----------------------------------------------------------------------
foreach p {VIN GND RDY IB INP INN PG} {
    set yt [track $p]
    box [q [expr {$lo($p) - 0.3}]]um [q [expr {$yt - 0.25}]]um [q [expr {$lo($p) + 0.2}]]um [q [expr {$yt + 0.25}]]um
    label $p c metal3
    port make
}

# ---- output --------------------------------------------------------------------------------------
select top cell
writeall force
gds write pg_comp
quit -noprompt
