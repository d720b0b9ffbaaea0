* ==================================================================================================
* line_step.sp  VIN steps and ramps inside 1.5-1.95 V while regulating
* ==================================================================================================
.param iload=1u cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply: steps with 10 us edges at 3 and 4 ms, ramps of 2.5 ms from 5 and 8 ms ---------------
Vsup   VSUP  0    pwl(0 0  10u 1.5  3m 1.5  3.01m 1.95  4m 1.95  4.01m 1.5
+                     5m 1.5  7.5m 1.95  8m 1.95  10.5m 1.5)
Rsup   VSUP  VIN  10

* ---- enable at 0.1 ms, 10 ns edge, through 1 kOhm; it follows VIN --------------------------------
Ven    ENS   0    pwl(0 0  100u 0  100.01u 1)
Ben    ENB   0    V = v(ENS)*v(VSUP)
Ren    ENB   EN   1k

Xdut   VIN   0    EN  VOUT  PG  stavreg

* ---- the wake domain: load, decoupling, PG into a CMOS input -------------------------------------
Iload  0     LD   pwl(0 0  100u 0  100.01u {iload})
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
tran 5u 11m uic
let vin  = v(vin)
let en   = v(en)
let vout = v(vout)
let pg   = v(pg)
let vref = v(xdut.xs.vref)
set wr_singlescale
set wr_vecnames
* for measure/disturb.tcl
wrdata line_step.txt vin en vout pg vref
.endc
.end
