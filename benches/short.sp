* ==================================================================================================
* short.sp  VOUT shorted through 1 ohm for 2 ms
* ==================================================================================================
.param iload=1u cext=100p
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

* ---- the wake domain: load, decoupling, PG into a CMOS input -------------------------------------
Iload  0     LD   pwl(0 0  100u 0  100.01u {iload})
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- the short: 1 ohm from 4 to 6 ms, 1 us edges (SH is its conductance in siemens) --------------
* from 4 ms: the wake-up takes 3.3 ms at ff, 1.95 V, 0 C, res high (make crossings)
Vsh    SH    0    pwl(0 0  4m 0  4.001m 1  6m 1  6.001m 0)
Bsh    VOUT  0    I = v(VOUT)*v(SH)

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
tran 5u 9m uic
let vin  = v(vin)
let iin  = -i(vsup)
let en   = v(en)
let vout = v(vout)
let pg   = v(pg)
let vref = v(xdut.xs.vref)
set wr_singlescale
set wr_vecnames
* for measure/disturb.tcl
wrdata short.txt vin iin en vout pg vref
.endc
.end
