# ==================================================================================================
# ldo_div.tcl  feedback divider: 78 unit bars, feed-forward capacitor
# ==================================================================================================
units microns
snap internal
drc off
cellname create ldo_div
load ldo_div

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
    r metal3 [expr {$x - 0.3}]  [expr {$y - 0.3}]  [expr {$x + 0.3}]  [expr {$y + 0.3}]
    r via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    r metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    r via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc pin {net layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    label $net c $layer
    port make
}

# ---- devices -------------------------------------------------------------------------------------
# generated once, placed by their centres
proc mkdev {name type args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type TMP {*}$args
    select cell TMP
    set def [instance list celldef TMP]
    delete
    writeall force $def
    return $def
}
proc place {def name x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
}

# ---- floor plan ----------------------------------------------------------------------------------
set nbar   80                      ;# 78 units, a dummy at each end
set pitch  0.83                    ;# bar pitch of the generator
set lunit  31.3                    ;# unit: 230.6 kOhm, 78 of them 18 MOhm
set yhead  17.70                   ;# outer end of each head's metal1
set ymim   41.1                    ;# centre of the capacitor array
set kpgs   32                      ;# PGS after 32 units from VOUT (46 from GND)
set kfb    35                      ;# FB after 35 units from VOUT (43 from GND)

proc barx {p} { expr {($p - ($::nbar - 1) / 2.0) * $::pitch} }

# ---- resistor field: bars 1-78 in series, bar 1 from VOUT at its lower head ----------------------
# joint k (bars k and k + 1) lies on the upper heads for odd k, on the lower heads for even k
place [mkdev rdiv res_xhigh_po_0p35 w 0.35 l $lunit nx $nbar guard 1] XRDIV 0 0
proc joint {k} {
    set side [expr {$k % 2 ? 1 : -1}]
    r metal1 [expr {[barx $k] - 0.125}] [expr {$side * $::yhead - 0.4 * ($side + 1) / 2}] \
             [expr {[barx [expr {$k + 1}]] + 0.125}] [expr {$side * $::yhead + 0.4 * (1 - $side) / 2}]
    return [list [expr {([barx $k] + [barx [expr {$k + 1}]]) / 2}] [expr {$side * ($::yhead - 0.2)}]]
}
for {set k 1} {$k < 78} {incr k} {
    set at($k) [joint $k]
}

# the ring's upper and lower sides tied on metal1; dummies and bar 78's lower head to them
set yring 18.295
foreach s {1 -1} {
    r mcon   -33.0 [expr {$s * $yring - 0.085}] 33.0 [expr {$s * $yring + 0.085}]
    r metal1 -33.0 [expr {$s * $yring - 0.16}]  33.0 [expr {$s * $yring + 0.16}]
    foreach p {0 79} {
        r metal1 [expr {[barx $p] - 0.125}] [expr {min($s * 17.5, $s * $yring)}] \
                 [expr {[barx $p] + 0.125}] [expr {max($s * 17.5, $s * $yring)}]
    }
}
r metal1 [expr {[barx 78] - 0.125}] -$yring [expr {[barx 78] + 0.125}] -17.5

# ---- taps: PGS below, FB above, VOUT from bar 1's lower head -------------------------------------
lassign $at($kpgs) xpgs ypgs
via1 $xpgs $ypgs
r metal2 [expr {$xpgs - 0.16}] -21.0 [expr {$xpgs + 0.16}] $ypgs
lassign $at($kfb) xfb yfb
via1 $xfb $yfb
r metal2 [expr {$xfb - 0.16}] $yfb [expr {$xfb + 0.16}] [expr {$ymim - 21.8}]
set xv [barx 1]
via1 $xv -17.3
r metal2 [expr {$xv - 0.16}] -21.0 [expr {$xv + 0.16}] -17.3

# ---- CFF: four 19 x 19 um units, top plates on FB, bottom plates on VOUT -------------------------
# the generator joins each column's top plates (metal4 at x -11.76, 10.30) and bottom plates
# (metal4 over the via3 strips at x -0.87, 21.20); the rows are joined below (FB) and above (VOUT)
place [mkdev cff cap_mim_m3_1 w 19 l 19 nx 2 ny 2] XCFF 0 $ymim
set yb [expr {$ymim - 21.8}]
r metal4 -12.02 [expr {$yb - 0.3}] 10.56 [expr {$yb + 0.3}]
foreach x {-11.76 10.30} { r metal4 [expr {$x - 0.26}] $yb [expr {$x + 0.26}] [expr {$ymim - 20.0}] }
via3 $xfb $yb
via2 $xfb $yb
set yt [expr {$ymim + 21.8}]
r metal4 -1.12 [expr {$yt - 0.3}] 21.46 [expr {$yt + 0.3}]
foreach x {-0.87 21.20} { r metal4 [expr {$x - 0.26}] [expr {$ymim + 20.0}] [expr {$x + 0.26}] $yt }

# VOUT: down from bar 1, round the field's left side, up to the bottom plates' bar
set xw -36.0
r metal2 [expr {$xw - 0.16}] -21.0 [expr {$xv + 0.16}] -20.5
r metal2 [expr {$xw - 0.16}] -21.0 [expr {$xw + 0.16}] $yt
via2 $xw $yt
r metal3 $xw [expr {$yt - 0.3}] 0.0 [expr {$yt + 0.3}]
via3 -0.6 $yt

# ---- ports ---------------------------------------------------------------------------------------
pin VOUT metal2 [expr {$xv - 0.16}] -21.0 [expr {$xv + 0.16}] -20.5
pin PGS  metal2 [expr {$xpgs - 0.16}] -21.0 [expr {$xpgs + 0.16}] -20.5
pin FB   metal2 [expr {$xfb - 0.16}] [expr {$yb - 1.5}] [expr {$xfb + 0.16}] [expr {$yb - 1.0}]
pin GND  metal1 31.0 [expr {-$yring - 0.16}] 33.0 [expr {-$yring + 0.16}]

# ---- output --------------------------------------------------------------------------------------
select top cell
writeall force
gds write ldo_div
quit -noprompt
