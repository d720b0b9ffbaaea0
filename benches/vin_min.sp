* ==================================================================================================
* vin_min.sp  lowest input that holds VOUT within 3 %
* ==================================================================================================
.param cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- sources -------------------------------------------------------------------------------------
* VIN up in 10 us with EN tied to it, settled by 10 ms; then down to 1.0 V in 20 ms (40 mV/ms at 1.8 V)
Vsup   VSUP  0    pwl(0 0 10u {vdd} 10m {vdd} 30m 1.0)
Rsup   VSUP  VIN  10
Ren    VIN   EN   1k
Xdut   VIN   0    EN  VOUT  PG  stavreg

* ---- load ----------------------------------------------------------------------------------------
Iload  0     LD   1u
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
tran 5u 30m uic
let vo   = v(vout)
let out  = ((vo lt 0.873) + (vo gt 0.927)) gt 0
let late = time gt 10m
meas tran vo10 find v(vout) at=10m
let vin  = v(vin)
let pg   = v(pg)
set wr_singlescale
set wr_vecnames
wrdata vin_min.txt vin vo pg
* the highest VIN after 10 ms with VOUT outside 0.873-0.927 V: VIN only falls there, so that is
* where VOUT first left; 1.0 V when it held to the end
let vinout = vecmax(v(vin)*out*late)
if vinout gt 0
  let fig = vinout
else
  let fig = 1.0
end
* not within the window at 10 ms: dead (R10)
if (vo10 lt 0.873) + (vo10 gt 0.927)
  let fig = 10
end
echo "vin_min_v = $&fig"
.endc
.end
