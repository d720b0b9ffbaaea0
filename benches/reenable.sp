* ==================================================================================================
* reenable.sp  short re-enables of the reference (R1)
* ==================================================================================================
.param cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- sources -------------------------------------------------------------------------------------
Vsup   VSUP  0    pwl(0 0 10u {vdd})
Rsup   VSUP  VIN  10
* EN high at 0.1 ms; low for 10 us at 8 ms and for 100 us at 16 ms; 10 ns edges through 1 kOhm
Ven    ENS   0    pwl(0 0 100u 0 100.01u {vdd}
+                     8m {vdd} 8.00001m 0 8.01m 0 8.01001m {vdd}
+                     16m {vdd} 16.00001m 0 16.1m 0 16.10001m {vdd})
Ren    ENS   EN   1k
Xdut   VIN   0    EN  VOUT  PG  stavreg

* ---- load ----------------------------------------------------------------------------------------
Iload  0     LD   1u
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- run: readings 7.9 ms after each enable ------------------------------------------------------
.control
set num_threads=1
tran 5u 24m uic
let vref = v(xdut.xs.vref)
meas tran vr1 find vref    at=7.9m
meas tran vr2 find vref    at=15.9m
meas tran vr3 find vref    at=23.9m
meas tran vo1 find v(vout) at=7.9m
meas tran vo2 find v(vout) at=15.9m
meas tran vo3 find v(vout) at=23.9m
meas tran pg1 find v(pg)   at=7.9m
meas tran pg2 find v(pg)   at=15.9m
meas tran pg3 find v(pg)   at=23.9m
meas tran vin find v(vin)  at=23.9m
* how far each off time took the reference down (printed, no row)
meas tran vref_dip1_v min vref from=8m  to=9m
meas tran vref_dip2_v min vref from=16m to=17m
compose vrs values $&vr1 $&vr2 $&vr3
* VOUT counts only while PG is high: 0 V otherwise (R10)
compose vos values $&vo1*($&pg1 gt 0.5*$&vin) $&vo2*($&pg2 gt 0.5*$&vin) $&vo3*($&pg3 gt 0.5*$&vin)
let vrmin = vecmin(vrs)
let vrmax = vecmax(vrs)
let vomin = vecmin(vos)
let vomax = vecmax(vos)
* a reading with VREF outside 0.45-0.55 V or PG low fails the high rows too (R10)
if (vrmin lt 0.45) + (vrmax gt 0.55) + (vomin lt 0.1)
  let vrmax = 1000
  let vomax = 1000
end
echo "vref_min_v = $&vrmin"
echo "vref_max_v = $&vrmax"
echo "vout_pg_min_v = $&vomin"
echo "vout_pg_max_v = $&vomax"
.endc
.end
