* ==================================================================================================
* ldo_loop.sp  regulator loop gain, opened at FB, by Tian's method
* ==================================================================================================
.param iload=0 cext=0
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply and enable ---------------------------------------------------------------------------
Vsup   VSUP  0    {vdd}
Rsup   VSUP  VIN  10
Ven    ENS   0    {vdd}
Ren    ENS   EN   1k

* ---- loop opened at FB: divider tap FBD, ldo_ea input FBE ----------------------------------------
Xdut   VIN   0    EN  VOUT  PG  VG  VG  FBD  FBE  stavreg_open
* voltage injection, then current injection into FBE
Vx     FBE   FBD  dc 0 ac 1
Ii     0     FBE  dc 0 ac 0

* ---- wake domain: load, decoupling beside the 100 pF inside, PG into a CMOS input ----------------
Iload  0     LD   {iload}
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
* operating point: the end of an 8 ms power-up (optran, all nodes from 0 V), not Newton's guess:
* res_xhigh_po admits false operating points (design review C4); checked below
* 10 us steps: at 20 us one power-up (ldo_loop, tt, 1 uA, no external capacitor) ended in a
* false point (GATE and CX below ground) with the catch and a VOUT-FB capacitor since dropped;
* the kept circuit reaches 0.901 V there at both steps (docs/failures.md 46)
optran 0 0 0 10u 8m 0
op
let opvout = v(vout)
let opvref = v(xdut.xs.vref)
echo "op_vout_v = $&opvout"
echo "op_vref_v = $&opvref"
* alive (R10): VREF 0.45-0.55 V, VOUT 0.873-0.927 V; else the loop data is scaled to -120 dB,
* which measure/loop.tcl reads as a failure
let alive = (opvout gt 0.873) * (opvout lt 0.927) * (opvref gt 0.45) * (opvref lt 0.55)
* the flag outlives the op plot (vectors stay behind in it)
set aliveflag = $&alive
* Tv, voltage run
ac dec 20 0.01 1e6
let tv = -v(fbd)/v(fbe)
alter @vx[acmag]=0
alter @ii[acmag]=1
* Ti, current run
ac dec 20 0.01 1e6
let ix = i(vx)
let ti = ix/(1 - ix)
let t  = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
if $aliveflag
else
  let t = t*1e-6
end
set wr_singlescale
set wr_vecnames
* for measure/loop.tcl
wrdata loop.txt t
.endc
.end
