# ==================================================================================================
# uvlo.tcl  lock-out: divider, comparator, coarse detector, timer
# ==================================================================================================
units microns
snap internal
drc off
cellname create uvlo
load uvlo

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
set pl8  [mkdev pfet_01v8_lvt     viali         w 2     l 8        nf 1  guard 0 topc 1 botc 0]
set pl2  [mkdev pfet_01v8_lvt     viali         w 2     l 2        nf 1  guard 0 topc 1 botc 0]
set p2   [mkdev pfet_01v8         viali         w 2     l 2        nf 1  guard 0 topc 1 botc 0]
set p20  [mkdev pfet_01v8         viali         w 0.42  l 20       nf 1  guard 0 topc 1 botc 0]
set p4   [mkdev pfet_01v8         viali         w 0.42  l 4        nf 1  guard 0 topc 1 botc 0]
set p1   [mkdev pfet_01v8         viali         w 0.42  l 1        nf 1  guard 0 topc 1 botc 0]
set pa   [mkdev pfet_01v8         viali         w 0.42  l 0.5      nf 1  guard 0 topc 1 botc 0]
set nlvt [mkdev nfet_01v8_lvt     viali         w 2     l 4        nf 1  guard 0 topc 1 botc 0]
set n8   [mkdev nfet_01v8         viali         w 1     l 8        nf 1  guard 0 topc 1 botc 0]
set nt   [mkdev nfet_01v8         viali         w 0.5   l 8        nf 1  guard 0 topc 1 botc 0]
set n8s  [mkdev nfet_01v8         viali         w 0.42  l 8        nf 1  guard 0 topc 1 botc 0]
set n4   [mkdev nfet_01v8         viali         w 0.42  l 4        nf 1  guard 0 topc 1 botc 0]
set n1   [mkdev nfet_01v8         viali         w 0.42  l 1        nf 1  guard 0 topc 1 botc 0]
set na   [mkdev nfet_01v8         viali         w 0.42  l 0.5      nf 1  guard 0 topc 1 botc 0]
set nc   [mkdev nfet_01v8         viali         w 1     l 0.5      nf 1  guard 0 topc 1 botc 0]
set ncap [mkdev nfet_01v8_lvt     viali         w 24    l 15       nf 1  guard 0 topc 1 botc 0]

# OA moves on nanoamperes when VIN dips: its track and DA's above the row, 2 um apart
set upper {OA DA}
set yup   7.5
# the divider's nets at the lower channel's foot, nearest the resistor field; TAP below GND
set nets  {UVB UV_OK CMP CDQ CDB CD CN CA DC SW SX SY REF_OK ENI TL IB NB NH VIN VREF GND TAP}
set ybus  -7.5                      ;# top track of the lower channel

# ---- comparator: pull-downs, the pair as D ABBA D, tail; hysteresis switch, divider's enable -----
# a name ending in :r: the device turned, its length upright
set x0 10.0
set xn $x0
set x [row $xn 0 0.8 [list $nc XMEN ENI NH GND  $na XMH UVB NB NH  $nt XMNT IB TL GND \
    $n1 XMNF OA UV_OK GND  $n4 XMN1 OA GND CMP \
    $nlvt XND0:r GND GND GND \
    $nlvt XM1A:r TAP OA TL  $nlvt XM2A:r VREF DA TL  $nlvt XM2B:r VREF DA TL  $nlvt XM1B:r TAP OA TL \
    $nlvt XND5:r GND GND GND]]
ptie [expr {$xn - 1.3}] $x 5.6 [expr {$xn - 1.0}]

# ---- p-channel: the load as D BA D, OA's pull-up and inverter, detector, reset, Schmitt ----------
set xp [expr {$x + 4.0}]
set x [row $xp 0 0.8 [list $pl8 XPD0:r VIN VIN VIN \
    $pl8 XMPB:r DA OA VIN  $pl8 XMPA:r DA DA VIN  $pl8 XPD3:r VIN VIN VIN]]
set x [row [expr {$x + 0.8}] 0 1.6 [list $pa XMPOFF ENI VIN OA  $p4 XMP1 OA VIN CMP \
    $pl2 XMPC1 CA VIN CA  $p2 XMPC2 GND CA CD  $p4 XMP3 CD VIN CDB  $p1 XMP4 CDB VIN CDQ \
    $pa XMPR1 REF_OK VIN DC  $pa XMPR2 CMP VIN DC  $pa XMPR3 CDQ VIN DC \
    $p20 XMS0 DC VIN SW  $p20 XMS1 DC SW SX  $p20 XMS2 DC SX UV_OK  $p1 XMS3 UV_OK SX GND \
    $p1 XMP2 UV_OK VIN UVB]]
well $xp $x

# ---- n-channel: detector load, inverters, timer discharge, Schmitt, UVB --------------------------
set xn [expr {$x + 4.0}]
set x [row $xn 0 1.6 [list $n8s XMNC1 IB CD CN  $n8s XMNC2 IB CN GND  $n4 XMN3 CD GND CDB \
    $n1 XMN4 CDB GND CDQ  $n8 XMND:r IB DC GND \
    $n4 XMS4 DC GND SY  $n4 XMS5 DC SY UV_OK  $n1 XMS6 UV_OK SY VIN  $n1 XMN2 UV_OK GND UVB]]
ptie [expr {$xn - 1.3}] $x 5.6 [expr {$xn - 1.0}]

# ---- timer capacitor MCAP, gate on DC, a tie beneath it ------------------------------------------
set x0cap [expr {$x + 1.6}]
set x [row $x0cap 6.0 1.6 [list $ncap XMCAP DC GND GND]]
ptie [expr {$x0cap - 1.3}] $x -6.9 [expr {$x0cap - 1.0}]
set xrow1 [expr {$x + 2.0}]

# ---- divider: 37 unit bars of 500 um in series, a dummy at each end, left of the row --------------
# bar 1 from VIN at its left head; joint k (bars k and k + 1) on the right heads for odd k:
# TAP after 23 units (right), NB after 36 (left), NH at bar 37's right head
set nbar  39
set lunit 500
set xhead [expr {($lunit - 0.16) / 2 + 2.13}]    ;# outer end of each head's metal1
set xring [expr {$xhead + 0.595}]                ;# centre of the ring's sides
set cx    [expr {$x0 - $xhead - 4.0}]
set cy    [expr {$ybus - [llength $nets] - 18.5}]
proc bary {p} { expr {$::cy - ($p - ($::nbar - 1) / 2.0) * 0.83} }
box 0 0 0 0
getcell [lindex [mkdev res_xhigh_po_0p35 viali w 0.35 l $lunit nx $nbar guard 1] 0] 90 child 0 0 parent ${cx}um ${cy}um
identify XRDIV
proc joint {k} {
    set s [expr {$k % 2 ? 1 : -1}]
    set xo [expr {$::cx + $s * $::xhead}]
    r metal1 [expr {min($xo, $xo - $s * 0.4)}] [expr {[bary [expr {$k + 1}]] - 0.125}] \
             [expr {max($xo, $xo - $s * 0.4)}] [expr {[bary $k] + 0.125}]
    return [list [expr {$xo - $s * 0.2}] [expr {([bary $k] + [bary [expr {$k + 1}]]) / 2}]]
}
for {set k 1} {$k < 37} {incr k} { set at($k) [joint $k] }
# the ring's left and right sides tied on metal1; the dummies' heads to them
foreach s {1 -1} {
    set xs [expr {$cx + $s * $xring}]
    r mcon   [expr {$xs - 0.085}] [expr {$cy - 15.0}] [expr {$xs + 0.085}] [expr {$cy + 15.0}]
    r metal1 [expr {$xs - 0.16}]  [expr {[bary 38] - 0.5}] [expr {$xs + 0.16}] [expr {[bary 0] + 0.5}]
    foreach p {0 38} {
        r metal1 [expr {min($xs, $cx + $s * ($xhead - 0.3))}] [expr {[bary $p] - 0.125}] \
                 [expr {max($xs, $cx + $s * ($xhead - 0.3))}] [expr {[bary $p] + 0.125}]
    }
}
lappend terms [list VIN [expr {$cx - $xhead + 1.4}] [bary 1] m1]
lappend terms [list NB {*}$at(36) m1]
lappend terms [list TAP {*}$at(23) m1]
lappend terms [list NH [expr {$cx + $xhead - 1.4}] [bary 37] m1]
lappend terms [list GND [expr {$cx - $xring}] [expr {$cy + 14.0}] m1]

# ---- outer substrate ring (ground) and the channels ----------------------------------------------
set gx0 [expr {$cx - $xring - 3.0}]
set gx1 [expr {$xrow1 + 2.5}]
ring psd psc $gx0 [expr {[bary 38] - 3.0}] $gx1 [expr {6.0 + 12.0 + 3.0}]
lappend terms [list GND [expr {$gx0 + 0.3}] [track GND] m1]
route

# ---- ports on their tracks -----------------------------------------------------------------------
foreach p {VIN GND ENI VREF UV_OK REF_OK IB} {
    set yt [track $p]
    box [q [expr {$lo($p) - 0.3}]]um [q [expr {$yt - 0.25}]]um [q [expr {$lo($p) + 0.2}]]um [q [expr {$yt + 0.25}]]um
    label $p c metal3
    port make
}

# ---- output --------------------------------------------------------------------------------------
select top cell
writeall force
gds write uvlo
quit -noprompt
