* ==================================================================================================
* regulation.sp  settled VOUT at no load and at 1 uA
* ==================================================================================================
.param cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply from 0 V in 10 us; EN edge at 100 us, 10 ns, through 1 kOhm --------------------------
Vsup   VSUP  0    pwl(0 0 10u {vdd})
Rsup   VSUP  VIN  10
Ven    ENS   0    pwl(0 0 100u 0 100.01u {vdd})
Ren    ENS   EN   1k
Xdut   VIN   0    EN  VOUT  PG  stavreg

* ---- wake domain: load stepping 0 -> 1 uA at 6 ms, decoupling, PG into a CMOS input --------------
Iload  0     LD   pwl(0 0 6m 0 6.00001m 1u)
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- the kick's current (R1) ---------------------------------------------------------------------
* a reference for the kick's series resistor RK (1355 um): the kick's current is the drop on RK
* over its value at this corner. It counts every current through RK and the solver's few-uV
* error on the drop, so it bounds the kick's drain current from above (a drawn cell's devices
* can't be probed by name)
Vrk    RK0   0    0.12
Xrk    RK0   0    0    sky130_fd_pr__res_xhigh_po  W=0.35 L=1355

* ---- run: readings at 6 ms (no load) and 10 ms (1 uA) --------------------------------------------
* Gear: with the trapezoidal rule one ff_hot sample left the divider at -4900 V in one step as
* VOUT rose through 0.64 V (docs/failures.md 73)
.option method=gear
.control
set num_threads=1
* no operating point: res_xhigh_po admits false ones (seen: VOUT = -244 V)
tran 10u 10m uic
meas tran v0 find v(vout)        at=6m
meas tran v1 find v(vout)        at=10m
meas tran r0 find v(xdut.xs.vref) at=6m
meas tran r1 find v(xdut.xs.vref) at=10m
let pgm = v(pg) - 0.5*v(vin)
meas tran p0 find pgm at=6m
meas tran p1 find pgm at=10m
let dvrk = v(xdut.vg) - v(xdut.xs.xbgr.xstart.kd)
meas tran vk  find dvrk   at=10m
meas tran irk find i(Vrk) at=10m
let ik = vk*abs(irk)/0.12
* alive (R10): VREF 0.45-0.55 V and PG high at both readings, else failing figures
let alive = (r0 gt 0.45) * (r0 lt 0.55) * (r1 gt 0.45) * (r1 lt 0.55) * (p0 gt 0) * (p1 gt 0)
if alive
  let e0 = 100*abs(v0 - 0.9)/0.9
  let e1 = 100*abs(v1 - 0.9)/0.9
  compose es values $&e0 $&e1
  compose vs values $&v0 $&v1
  let err  = vecmax(es)
  let vmin = vecmin(vs)
  let vmax = vecmax(vs)
else
  let err  = 100
  let vmin = 0
  let vmax = 9
end
let kpa = abs(ik)*1e12
* a kick that is off on a dead core proves nothing (R10)
if alive
else
  let kpa = 1e6
end
echo "vout_err_pct = $&err"
echo "vout_min_v = $&vmin"
echo "vout_max_v = $&vmax"
echo "vout_noload_v = $&v0"
echo "vout_load_v = $&v1"
echo "vref_v = $&r1"
echo "kick_pa = $&kpa"
.endc
.end
