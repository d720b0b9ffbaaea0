* ==================================================================================================
* uvlo_hold.sp  EN tied to VIN held below the lock-out, then a step up
* ==================================================================================================
.param iload=1u cext=100p vhold=1.2
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply: up to {vhold} in 10 us, held 4 ms, then to {vdd} in 10 us ----------------------------
Vsup   VSUP  0    pwl(0 0  10u {vhold}  4m {vhold}  4.01m {vdd})
Rsup   VSUP  VIN  10
Ren    VIN   EN   1k

Xdut   VIN   0    EN  VOUT  PG  stavreg

* ---- the wake domain: load, decoupling, PG into a CMOS input -------------------------------------
Iload  0     LD   {iload}
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
tran 5u 8.01m uic
let vin  = v(vin)
let en   = v(en)
let vout = v(vout)
let pg   = v(pg)
let vref = v(xdut.xs.vref)
let rdy  = v(xdut.xs.rdy)
set wr_singlescale
set wr_vecnames
* for measure/disturb.tcl
wrdata uvlo_hold.txt vin en vout pg vref rdy
.endc
.end
