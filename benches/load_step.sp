* ==================================================================================================
* load_step.sp  0 -> 1 uA load step and release while regulating
* ==================================================================================================
.param cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply and enable (10 ns edge at 0.1 ms, through 1 kOhm) ------------------------------------
Vsup   VSUP  0    pwl(0 0  10u {vdd})
Rsup   VSUP  VIN  10
Ven    ENS   0    pwl(0 0  100u 0  100.01u {vdd})
Ren    ENS   EN   1k

Xdut   VIN   0    EN  VOUT  PG  stavreg

* ---- the wake domain: no load, 1 uA from 3 to 4.5 ms with 100 ns edges ---------------------------
Iload  0     LD   pwl(0 0  3m 0  3.0001m 1u  4.5m 1u  4.5001m 0)
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
tran 2u 6m uic
let vin  = v(vin)
let en   = v(en)
let vout = v(vout)
let pg   = v(pg)
let vref = v(xdut.xs.vref)
set wr_singlescale
set wr_vecnames
* for measure/disturb.tcl
wrdata load_step.txt vin en vout pg vref
.endc
.end
