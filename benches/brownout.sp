* ==================================================================================================
* brownout.sp  VIN dips for 2 ms, EN tied to VIN
* ==================================================================================================
.param iload=1u cext=100p vdip=1.0
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply: up in 10 us, down to {vdip} at 3 ms for 2 ms, 10 us edges ---------------------------
Vsup   VSUP  0    pwl(0 0  10u {vdd}  3m {vdd}  3.01m {vdip}  5.01m {vdip}  5.02m {vdd})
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
tran 5u 8m uic
let vin  = v(vin)
let iin  = -i(vsup)
let en   = v(en)
let vout = v(vout)
let pg   = v(pg)
let vref = v(xdut.xs.vref)
let rdy  = v(xdut.xs.rdy)
set wr_singlescale
set wr_vecnames
* for measure/disturb.tcl
wrdata brownout.txt vin iin en vout pg vref rdy
.endc
.end
