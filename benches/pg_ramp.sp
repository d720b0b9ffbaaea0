* ==================================================================================================
* pg_ramp.sp  PG on a 100 ms VIN ramp
* ==================================================================================================
.param iload=1u cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply 0 -> {vdd} in 100 ms, EN tied to it through 1 kOhm -----------------------------------
Vsup   VSUP  0    pwl(0 0  100m {vdd})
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
* steps of at most 5 us: with 20 us the run at tt, 100 pF fell into a false state (VOUT = VIN)
tran 5u 106m uic
let vin  = v(vin)
let en   = v(en)
let vout = v(vout)
let pg   = v(pg)
let rdy  = v(xdut.xs.rdy)
set wr_singlescale
set wr_vecnames
* for measure/pg_seq.tcl
wrdata pg_ramp.txt vin en vout pg rdy
.endc
.end
