# ==================================================================================================
# cout_mos.tcl  100 pF MOS output capacitor, tiled array
# ==================================================================================================
units microns
snap internal
drc off
cellname create cout_mos
load cout_mos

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

# ---- unit device ---------------------------------------------------------------------------------
# one MC device a row: eight 21/20 fingers, gates contacted at the top; 21 um keeps every point of
# the diffusion within 15 um of a substrate tie (LU.2), which 42 um fingers did not
set w     21.0
set unit  [mkdev nfet_01v8 viali w $w l 20 nf 8 guard 0 topc 1 botc 0]

# ---- array: four rows, a substrate tie under each ------------------------------------------------
# every source/drain column runs down into the tie below its row; the gates of a row on one bar,
# the bars joined on metal2 at the left
set hw     [halfwidth $unit]
set pitch  23.5
set xd     [expr {6.0 + $hw}]
set x1     [expr {$xd + $hw + 4.0}]
set xstrap 3.0
set ylo    [expr {-$w / 2 - 1.4}]
for {set k 1} {$k <= 4} {incr k} {
    set y [expr {($k - 1) * $pitch}]
    lassign [mos $unit XMC$k $xd $y] gates cols
    foreach c $cols {
        lassign $c xc yc0
        r metal1 [expr {$xc - 0.115}] [expr {$y + $ylo + 0.2}] [expr {$xc + 0.115}] [expr {$yc0 + 0.1}]
    }
    lassign [lindex $gates 0] - gy0 gy1
    r metal1 [expr {$xstrap - 0.16}] $gy0 [lindex $gates end 0] $gy1
    via1 $xstrap [expr {($gy0 + $gy1) / 2}]
    set ytop $gy1
    # substrate tie 0.6 high, 0.65 below the diffusion, across to the ring
    set yt0 [expr {$y + $ylo}]
    foreach l {psd locali metal1} { r $l 0.0 $yt0 [expr {$x1 + 2.0}] [expr {$yt0 + 0.6}] }
    foreach l {psc viali} { r $l 0.8 [expr {$yt0 + 0.17}] [expr {$x1 + 1.2}] [expr {$yt0 + 0.43}] }
}
set ystrap [expr {$gy0 - 3 * $pitch}]
r metal2 [expr {$xstrap - 0.16}] $ystrap [expr {$xstrap + 0.16}] $ytop

# ---- guard ring (ground) -------------------------------------------------------------------------
ring psd psc 0.0 [expr {$ylo - 2.0}] [expr {$x1 + 2.0}] [expr {$ytop + 2.0}]

# ---- ports ---------------------------------------------------------------------------------------
box [q [expr {$xstrap - 0.16}]]um [q [expr {$ystrap + 2.0}]]um [q [expr {$xstrap + 0.16}]]um [q [expr {$ystrap + 3.0}]]um
label VOUT c metal2
port make
box 0um 5.0um 0.6um 6.0um
label GND c metal1
port make

# ---- output --------------------------------------------------------------------------------------
select top cell
writeall force
gds write cout_mos
quit -noprompt
