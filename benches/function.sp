* ==================================================================================================
* function.sp  whole circuit on transistors: VOUT 10 ms after EN
* ==================================================================================================
.param iload=1u cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply through 10 ohm of wiring; EN from a CMOS driver through 1 kOhm, 10 ns edge -----------
Vsup   VSUP  0    pwl(0 0 10u {vdd})
Rsup   VSUP  VIN  10
Ven    ENS   0    pwl(0 0 100u 0 100.01u {vdd})
Ren    ENS   EN   1k
Xdut   VIN   0    EN  VOUT  PG  stavreg

* ---- wake domain: load, decoupling beside the 100 pF inside, PG into a CMOS input ----------------
Iload  0     LD   pwl(0 0 100u 0 100.01u {iload})
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
* no operating point: res_xhigh_po admits false ones (seen: VOUT = -244 V)
tran 10u 10.2m uic
* reading 10 ms after EN's edge
meas tran fvo  find v(vout)        at=10.10001m
meas tran fpg  find v(pg)          at=10.10001m
meas tran fvin find v(vin)         at=10.10001m
meas tran fvr  find v(xdut.xs.vref) at=10.10001m
* alive (design review R10): VREF 0.45-0.55 V and PG high, else vout_pg_v = 0
let alive = (fvr gt 0.45) * (fvr lt 0.55) * (fpg gt 0.5*fvin)
if alive
  let fig = fvo
else
  let fig = 0
end
echo "vout_pg_v = $&fig"
echo "vref_v = $&fvr"
* mirror headroom at the reading (R2): source-drain voltage of P1..P7
let sd1v = v(xdut.xs.xbgr.xcore.s1)-v(xdut.xs.xbgr.va)
meas tran sd1 find sd1v at=10.10001m
let sd2v = v(xdut.xs.xbgr.xcore.s2)-v(xdut.xs.xbgr.vb)
meas tran sd2 find sd2v at=10.10001m
let sd3v = v(xdut.xs.xbgr.xcore.s3)-v(xdut.xs.vref)
meas tran sd3 find sd3v at=10.10001m
let sd4v = v(xdut.xs.xbgr.xcore.s4)-v(xdut.xs.ib_ea)
meas tran sd4 find sd4v at=10.10001m
let sd5v = v(xdut.xs.xbgr.xcore.s5)-v(xdut.xs.ib_pg)
meas tran sd5 find sd5v at=10.10001m
let sd6v = v(xdut.xs.xbgr.xcore.s6)-v(xdut.xs.xbgr.ib_amp)
meas tran sd6 find sd6v at=10.10001m
let sd7v = v(xdut.xs.xbgr.xcore.s7)-v(xdut.xs.xbgr.ib_det)
meas tran sd7 find sd7v at=10.10001m
compose sdv values $&sd1 $&sd2 $&sd3 $&sd4 $&sd5 $&sd6 $&sd7
let sdmin = 1000*vecmin(sdv)
* a dead core has all the headroom it likes: the figure counts only on a live circuit (R10)
if alive
else
  let sdmin = 0
end
echo "mirror_vsd_min_mv = $&sdmin"
.endc
.end
