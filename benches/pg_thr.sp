* ==================================================================================================
* pg_thr.sp  PG's falling and rising points on a forced VOUT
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

* ---- VOUT forced through 1 ohm from 4 to 9.2 ms: 0.9 -> 0.65 V and back, 0.1 V/ms ----------------
* pass device at its current limit meanwhile; down to 0.65 V, where PG must have fallen (pg_dist):
* the low mismatch samples at ff_hot fell at the old 0.7 V floor
Vf     VF    0    pwl(0 0.9  4m 0.9  6.5m 0.65  6.7m 0.65  9.2m 0.9)
Vg     GF    0    pwl(0 0  4m 0  4.001m 1  9.2m 1  9.201m 0)
Bf     VOUT  VF   I = v(VOUT,VF)*v(GF)

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
* Gear and steps of at most 5 us: one ss_cold sample (trapezoidal) and one ff_hot sample (Gear,
* 10 us) jumped in one step of the power-up to a false point (VOUT at or above VIN, GATE and FB
* below ground, the supply sinking current); both run clean this way
.option method=gear
tran 10u 9.5m 0 5u uic
let vin  = v(vin)
let en   = v(en)
let vout = v(vout)
let pg   = v(pg)
let vref = v(xdut.xs.vref)
set wr_singlescale
set wr_vecnames
* for measure/disturb.tcl
wrdata pg_thr.txt vin en vout pg vref
.endc
.end
