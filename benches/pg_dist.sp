* ==================================================================================================
* pg_dist.sp  power-good under disturbances while enabled (design review R7)
* ==================================================================================================
.param cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply from 0 V in 10 us; EN edge at 100 us, 10 ns, through 1 kOhm --------------------------
* VIN dips to 1.1 V at 12 ms for 0.5 ms, 10 us edges
Vsup   VSUP  0    pwl(0 0 10u {vdd} 12m {vdd} 12.01m 1.1 12.5m 1.1 12.51m {vdd})
* 1 ohm of wiring: VIN stays in range while the pass device runs at several mA (28-35 ms)
Rsup   VSUP  VIN  1
Ven    ENS   0    pwl(0 0 100u 0 100.01u {vdd})
Ren    ENS   EN   1k
Xdut   VIN   0    EN  VOUT  PG  stavreg

* ---- wake domain: load, decoupling beside the 100 pF inside, PG into a CMOS input ----------------
* 0 -> 1 uA at 20 ms; second review, case 1: 0 for 0.7 ms at 22 ms (PG high through 19.9-25 ms)
Iload  0     LD   pwl(0 0 20m 0 20.00001m 1u 22m 1u 22.00001m 0 22.7m 0 22.70001m 1u)
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- slow pull-down, second review, case 2 -------------------------------------------------------
* a bench source through 1 ohm, 0.9 -> 0.6 V over 5 ms, connected from 28 to 35 ms only: it
* overpowers the pass device; PG must fall near its falling threshold and rise again once VOUT
* is back above 0.81 V
Vf     VF    0    pwl(0 0.9 28m 0.9 33m 0.6)
Bf     VOUT  VF   I = (time > 28m && time < 35m) ? v(VOUT,VF)/1 : 0

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
* no operating point: res_xhigh_po admits false ones (seen: VOUT = -244 V)
tran 5u 45m uic
let vin  = v(vin)
let en   = v(en)
let vout = v(vout)
let pg   = v(pg)
set wr_singlescale
set wr_vecnames
* for measure/pg_seq.tcl
wrdata pg_seq.txt vin en vout pg
.endc
.end
