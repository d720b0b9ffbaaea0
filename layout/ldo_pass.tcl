# ==================================================================================================
# ldo_pass.tcl  pass device, RDY clamp and compensation capacitors
# ==================================================================================================
units microns
snap internal
drc off
cellname create ldo_pass
load ldo_pass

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
# generated once; the rectangles of one layer read back from the .mag it writes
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
proc put {dev name x y} {
    box 0 0 0 0
    getcell [lindex $dev 0] child 0 0 parent ${x}um ${y}um
    identify $name
}
# MOS contacts come back as gates (above the diffusion) and source/drain columns, left to right
proc mos {dev name x y} {
    put $dev $name $x $y
    set gates {}
    set cols {}
    foreach c [lindex $dev 1] {
        lassign $c a b cc d
        set p [list [expr {$x + ($a + $cc) / 2}] [expr {$y + $b}] [expr {$y + $d}]]
        if {$b > 0} { lappend gates $p } else { lappend cols $p }
    }
    list [lsort -real -index 0 $gates] [lsort -real -index 0 $cols]
}
proc halfwidth {dev} { expr {[lindex [lsort -real -index 2 [lindex $dev 1]] end 2] + 0.3} }

# MIM array: columns of units joined by the kit's cell; top plates (metal4) joined by a bar above,
# taken out at the left; bottom plates (metal3) joined by a bar below, taken out at the right
proc mim {dev name x y top bot} {
    put $dev $name $x $y
    set xs {}
    set x0 1e9; set x1 -1e9; set y0 1e9; set y1 -1e9
    foreach c [lindex $dev 1] {
        lassign $c a b cc d
        lappend xs [expr {$x + ($a + $cc) / 2}]
        set x0 [expr {min($x0, $x + $a)}]; set x1 [expr {max($x1, $x + $cc)}]
        set y0 [expr {min($y0, $y + $b)}]; set y1 [expr {max($y1, $y + $d)}]
    }
    set xs [lsort -real -unique $xs]
    # the kit's metal4 stubs end 1.0 um past the contacts: the bar clears them by 1.1 um
    set yt [expr {$y1 + 2.4}]
    foreach xc $xs { r metal4 [expr {$xc - 0.26}] [expr {$y1 - 0.5}] [expr {$xc + 0.26}] [expr {$yt + 0.3}] }
    set xl [expr {$x0 - 2.9}]
    r metal4 $xl [expr {$yt - 0.3}] [expr {[lindex $xs end] + 0.26}] [expr {$yt + 0.3}]
    via3 $xl $yt
    lappend ::terms [list $top $xl $yt m3]
    set yb [expr {$y0 - 0.9 - 0.6}]
    set xr [expr {$x1 + 1.8}]
    r metal3 [expr {$x0 - 0.4}] [expr {$yb - 0.3}] [expr {$x1 + 0.4}] [expr {$y0 - 0.3}]
    r metal3 [expr {$xr - 0.3}] [expr {$yb - 0.3}] [expr {$xr + 0.3}] [expr {$yb + 0.3}]
    r metal3 $x1 [expr {$yb - 0.3}] $xr [expr {$yb + 0.3}]
    lappend ::terms [list $bot $xr $yb m3]
    list $x0 $y0 $x1 $y1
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
set ::terms {}

# ---- unit devices, nets of the channel -----------------------------------------------------------
# MPASS as 10 fingers of 20/0.5, gates contacted at the top; Cc as 3 x 3 and CG as 1 x 2 MIM units
set pass  [mkdev pfet_01v8    viali         w 20     l 0.5  nf 10  guard 0 topc 1 botc 0]
set clamp [mkdev pfet_01v8    viali         w 1      l 0.5  nf 1   guard 0 topc 1 botc 0]
set cc    [mkdev cap_mim_m3_1 mimcapcontact w 28.6   l 28.6  nx 3 ny 3]
set cg    [mkdev cap_mim_m3_1 mimcapcontact w 22.57  l 22.57 nx 1 ny 2]

set nets {VIN VOUT GATE RDY CX}
set ybus -14.0                      ;# top track of the channel

# ---- pass device and clamp in one n-well with its own ring ---------------------------------------
# sources (even columns) on a metal2 bar into the ring, drains (odd) on a bar taken out at the right
set px0 2.0
set xm [expr {$px0 + [halfwidth $pass]}]
lassign [mos $pass XMPASS $xm 0] gates cols
set yvin  4.0
set yvout -4.0
set i 0
foreach c $cols {
    lassign $c xc
    if {$i % 2 == 0} { via1 $xc $yvin } else { via1 $xc $yvout }
    incr i
}
set xc0 [lindex $cols 0 0]
set xc1 [lindex $cols end 0]
r metal2 [expr {$px0 - 1.9}] [expr {$yvin - 0.2}] [expr {$xc1 + 0.16}] [expr {$yvin + 0.2}]
via1 [expr {$px0 - 1.6}] $yvin
r metal2 [lindex $cols 1 0] [expr {$yvout - 0.2}] [lindex $cols end-1 0] [expr {$yvout + 0.2}]
lappend terms [list VOUT [lindex $cols end-1 0] $yvout m1]
# gates on one metal1 bar, taken out right of the columns
lassign [lindex $gates 0] gx0 gy0 gy1
set xg [expr {$xc1 + 1.0}]
r metal1 [expr {$gx0 - 0.2}] $gy0 [expr {$xg + 0.16}] $gy1
lappend terms [list GATE $xg [expr {($gy0 + $gy1) / 2}] m1]
set ytop [expr {$gy1 + 0.2}]
set ybot [lindex [lsort -real -index 1 $cols] 0 1]

set xk [expr {$xg + 1.2 + [halfwidth $clamp]}]
lassign [mos $clamp XMCL $xk 0] kg kcols
# RDY taken out right of the drain column, clear of the two column drops
lassign [lindex $kg 0] kx ky0 ky1
set xr [expr {[lindex $kcols 1 0] + 0.9}]
r metal1 [expr {$kx - 0.2}] $ky0 [expr {$xr + 0.16}] $ky1
lappend terms [list RDY $xr [expr {($ky0 + $ky1) / 2}] m1]
lappend terms [list VIN [lindex $kcols 0 0] 0 m1]
lappend terms [list GATE [lindex $kcols 1 0] 0 m1]
set px1 [expr {$xr + 0.5}]

r nwell [expr {$px0 - 2.5}] [expr {$ybot - 2.5}] [expr {$px1 + 2.5}] [expr {$ytop + 2.5}]
ring nsd nsc [expr {$px0 - 2.0}] [expr {$ybot - 2.0}] [expr {$px1 + 2.0}] [expr {$ytop + 2.0}]
lappend terms [list VIN [expr {$px0 - 1.6}] [expr {$ybot - 1.7}] m1]

# ---- capacitors: CG over the n-well, Cc beside both ----------------------------------------------
# CG centred over the well, its two drops clear of the ring on either side
proc corner {dev} {
    list [lindex [lsort -real -index 0 [lindex $dev 1]] 0 0] [lindex [lsort -real -index 1 [lindex $dev 1]] 0 1]
}
lassign [corner $cg] a b
set c [lindex [lsort -real -index 2 [lindex $cg 1]] end 2]
lassign [mim $cg XCG [expr {($px0 + $px1 - $a - $c) / 2}] [expr {$ytop + 6.0 - $b}] GATE VIN] cgx0 - cgx1
lassign [corner $cc] a b
lassign [mim $cc XCC [expr {$cgx1 + 7.0 - $a}] [expr {$ybot + 2.0 - $b}] CX VOUT] - - ccx1 ccy1

# ---- substrate ring and the channel --------------------------------------------------------------
set gx0 [expr {min($px0 - 5.0, $cgx0 - 6.0)}]
set gx1 [expr {$ccx1 + 5.0}]
ring psd psc $gx0 [expr {[track CX] - 2.0}] $gx1 [expr {$ccy1 + 6.0}]
route

# ---- ports on their tracks -----------------------------------------------------------------------
foreach p $nets {
    set yt [track $p]
    box [q [expr {$lo($p) - 0.3}]]um [q [expr {$yt - 0.25}]]um [q [expr {$lo($p) + 0.2}]]um [q [expr {$yt + 0.25}]]um
    label $p c metal3
    port make
}

# ---- output --------------------------------------------------------------------------------------
select top cell
writeall force
gds write ldo_pass
quit -noprompt
