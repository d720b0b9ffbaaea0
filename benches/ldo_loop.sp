* ldo_loop: regulator loop gain, opened at FB (divider tap FBD / ldo_ea input FBE) by Tian's
* method: a 0 V source between them with a voltage injection, then a current injection into FBE.
*   Tv = -v(FBD)/v(FBE) (voltage run); Ti = i(Vx)/(1 - i(Vx)) (current run)
*   T  = (Tv*Ti - 1)/(Tv + Ti + 2)
* The operating point must be alive (R10): VREF 0.45-0.55 V, VOUT 0.873-0.927 V; otherwise the loop
* data written is scaled to -120 dB, which measure/loop.tcl reads as a failure.
* Load {iload}; 100 pF inside plus {cext} outside.
.param iload=0 cext=0
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc
Vsup VSUP 0 {vdd}
Rsup VSUP VIN 10
Ven ENS 0 {vdd}
Ren ENS EN 1k
Xdut VIN 0 EN VOUT PG VG VG FBD FBE stavreg_open
Vx FBE FBD dc 0 ac 1
Ii 0 FBE dc 0 ac 0
* the wake domain: its load current (benches/wake_load.inc), its own decoupling, PG into a CMOS input
Iload 0 LD {iload}
Xload VOUT LD wake_load
Cext VOUT 0 {cext}
Cpg PG 0 5f
* operating point: the end of an 8 ms power-up transient (optran, from all nodes at 0 V), not
* Newton's guess: res_xhigh_po admits false operating points (design review C4); checked below
.control
set num_threads=1
* 10 us steps: at 20 us one power-up (ldo_loop, tt, 1 uA, no external capacitor) ended in a
* false point (GATE and CX below ground) with the catch and a VOUT-FB capacitor since dropped;
* the kept circuit reaches 0.901 V there at both steps (docs/failures.md 46)
optran 0 0 0 10u 8m 0
op
let opvout = v(vout)
let opvref = v(xdut.vref)
echo "op_vout_v = $&opvout"
echo "op_vref_v = $&opvref"
let alive = (opvout gt 0.873) * (opvout lt 0.927) * (opvref gt 0.45) * (opvref lt 0.55)
* the flag outlives the op plot (vectors stay behind in it)
set aliveflag = $&alive
ac dec 20 0.01 1e6
let tv = -v(fbd)/v(fbe)
alter @vx[acmag]=0
alter @ii[acmag]=1
ac dec 20 0.01 1e6
let ix = i(vx)
let ti = ix/(1 - ix)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
if $aliveflag
else
  let t = t*1e-6
end
set wr_singlescale
set wr_vecnames
wrdata loop.txt t
.endc
.end
