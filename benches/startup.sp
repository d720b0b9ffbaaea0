* ==================================================================================================
* startup.sp  VIN ramp, EN tied to it: VREF and VOUT
* ==================================================================================================
.param ramp=1u cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply from 0 V in {ramp} (1 us or 10 ms), EN tied to it through 1 kOhm ---------------------
Vsup   VSUP  0    pwl(0 0 {ramp} {vdd})
Rsup   VSUP  VIN  10
Ren    VIN   EN   1k
Xdut   VIN   0    EN  VOUT  PG  stavreg
Cext   VOUT  0    {cext}

* ---- wake domain: load, decoupling, PG into a CMOS input -----------------------------------------
Iload  0     LD   1u
Xload  VOUT  LD   wake_load
Cpg    PG    0    5f
* the reading time, {ramp} + 5 ms, as a node, so that the control section can use it
Vtr    TREAD 0    {ramp + 5m}

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
* VIN starts at 0 V: every node starts discharged (uic), which is the power-up state itself
tran 5u 15.2m uic
let tr = v(tread)[0]
* reading time, for measure/startup.tcl
echo $&tr > t_read
* mirror headroom at the reading (R2): source-drain voltage of P1..P7
let sdv1 = v(xdut.xs.xbgr.xcore.s1)-v(xdut.xs.xbgr.va)
let sdv2 = v(xdut.xs.xbgr.xcore.s2)-v(xdut.xs.xbgr.vb)
let sdv3 = v(xdut.xs.xbgr.xcore.s3)-v(xdut.xs.vref)
let sdv4 = v(xdut.xs.xbgr.xcore.s4)-v(xdut.xs.ib_ea)
let sdv5 = v(xdut.xs.xbgr.xcore.s5)-v(xdut.xs.ib_pg)
let sdv6 = v(xdut.xs.xbgr.xcore.s6)-v(xdut.xs.xbgr.ib_amp)
let sdv7 = v(xdut.xs.xbgr.xcore.s7)-v(xdut.xs.xbgr.ib_det)
meas tran sd1 find sdv1 at=$&tr
meas tran sd2 find sdv2 at=$&tr
meas tran sd3 find sdv3 at=$&tr
meas tran sd4 find sdv4 at=$&tr
meas tran sd5 find sdv5 at=$&tr
meas tran sd6 find sdv6 at=$&tr
meas tran sd7 find sdv7 at=$&tr
compose sdv values $&sd1 $&sd2 $&sd3 $&sd4 $&sd5 $&sd6 $&sd7
let sdmin = 1000*vecmin(sdv)
* a dead core has all the headroom it likes: the figure counts only with VREF alive (R10)
meas tran vrr find v(xdut.xs.vref) at=$&tr
if (vrr lt 0.45) + (vrr gt 0.55)
  let sdmin = 0
end
echo "mirror_vsd_min_mv = $&sdmin"
let vin  = v(vin)
let vref = v(xdut.xs.vref)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
* for measure/startup.tcl; its vref_max_v watches an open suspicion: VG following VIN through the
* mirror's well capacitance on the fast ramp
wrdata startup.txt vin vref vout
.endc
.end
