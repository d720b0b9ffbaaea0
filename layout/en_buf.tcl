# ==================================================================================================
# en_buf.tcl  enable buffer and ready gate: one row a well
# ==================================================================================================
units microns
snap internal
drc off
cellname create en_buf
load en_buf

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
    set cur ""
    set cuts {}
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
        if {[regexp {^<< (\S+) >>} $line -> cur]} continue
        if {$cur eq "viali" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend cuts [list [expr {$a * $scale}] [expr {$b * $scale}] \
                               [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $f
    return [list $def $cuts]
}
# place a device's origin at (x, y); contacts come back as gate, left and right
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
    # short gates: the gate's drop would pass within 0.14 of the drain's, so it steps out on metal1
    lassign [lindex $::terms end-2] net xg yg
    set xr [lindex $::terms end 1]
    if {$xr - $xg < 0.6} {
        set xj [expr {$xr + 0.5}]
        r metal1 [expr {$xg - 0.1}] [expr {$yg - 0.115}] [expr {$xj + 0.16}] [expr {$yg + 0.115}]
        set ::terms [lreplace $::terms end-2 end-2 [list $net $xj $yg]]
    }
}
proc halfwidth {dev} { expr {[lindex [lsort -real -index 2 [lindex $dev 1]] end 2] + 0.3} }
proc row {x y gap devs} {
    foreach {dev name g s d} $devs {
        set hw [halfwidth $dev]
        set x [expr {$x + $hw}]
        mos $dev $name $x $y [list $g $s $d]
        set x [expr {$x + $hw + $gap}]
    }
    return [expr {$x - $gap}]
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

# ---- devices and nets of the channel -------------------------------------------------------------
set n05 [mkdev nfet_01v8  w 0.42  l 0.5  nf 1  guard 0 topc 1 botc 0]
set n05w [mkdev nfet_01v8 w 0.84  l 0.5  nf 1  guard 0 topc 1 botc 0]
set n1  [mkdev nfet_01v8  w 0.42  l 1    nf 1  guard 0 topc 1 botc 0]
set n4  [mkdev nfet_01v8  w 0.42  l 4    nf 1  guard 0 topc 1 botc 0]
set p05 [mkdev pfet_01v8  w 0.42  l 0.5  nf 1  guard 0 topc 1 botc 0]
set p05w [mkdev pfet_01v8 w 0.84  l 0.5  nf 1  guard 0 topc 1 botc 0]
set p1w [mkdev pfet_01v8  w 0.84  l 1    nf 1  guard 0 topc 1 botc 0]
set p4  [mkdev pfet_01v8  w 0.42  l 4    nf 1  guard 0 topc 1 botc 0]

set nets {VIN EN EN_B ENI REF_OK UV_OK RDY_B X1 X2 RDY GND}
set ybus -3.0                       ;# top track of the channel

# ---- p-channel row in one n-well with its own ring: inverters, NAND3 pull-ups, output -----------
set px0 3.0
set px1 [row $px0 0 1.0 [list \
    $p05w XMP1 EN VIN EN_B   $p05w XMP2 EN_B ENI VIN   $p4 XMP3 REF_OK VIN RDY_B \
    $p05 XMP4 ENI RDY_B VIN   $p05 XMP6 UV_OK VIN RDY_B   $p1w XMP5 RDY_B RDY VIN]]
r nwell [expr {$px0 - 1.8}] -2.2 [expr {$px1 + 1.8}] 2.6
ring nsd nsc [expr {$px0 - 1.3}] -1.7 [expr {$px1 + 1.3}] 2.1
lappend terms [list VIN [expr {$px0 - 1.0}] -1.4]

# ---- n-channel row: inverters, NAND3 stack, output -----------------------------------------------
set nx0 [expr {$px1 + 4.0}]
set nx1 [row $nx0 0 1.0 [list \
    $n05 XMN1 EN GND EN_B   $n05 XMN2 EN_B ENI GND   $n4 XMN3 REF_OK RDY_B X1 \
    $n05w XMN4 ENI X1 X2   $n05w XMN6 UV_OK X2 GND   $n1 XMN5 RDY_B GND RDY]]

# ---- outer substrate ring (ground) and the channel -----------------------------------------------
set gx0 [expr {$px0 - 3.0}]
set gx1 [expr {$nx1 + 1.5}]
ring psd psc $gx0 [expr {$ybus - [llength $nets] - 0.5}] $gx1 4.0
lappend terms [list GND [expr {$gx0 + 0.3}] [track GND]]
route

# ---- ports on their tracks -----------------------------------------------------------------------
foreach p {VIN GND EN REF_OK UV_OK ENI EN_B RDY RDY_B} {
    set yt [track $p]
    box [q [expr {$lo($p) - 0.3}]]um [q [expr {$yt - 0.25}]]um [q [expr {$lo($p) + 0.2}]]um [q [expr {$yt + 0.25}]]um
    label $p c metal3
    port make
}

# ---- output --------------------------------------------------------------------------------------
select top cell
writeall force
gds write en_buf
quit -noprompt
