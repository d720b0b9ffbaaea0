* pg_dist: power-good under disturbances while enabled (design review R7; second review, cases 1, 2)
* One run of 45 ms at {vdd}, 100 pF inside plus {cext} outside; EN rises at 0.1 ms:
*   12 ms     VIN dips {vdd} -> 1.1 V (10 us edges) for 0.5 ms
*   20-25 ms  load steps 0 -> 1 uA at 20 ms; then the pulse of case 1: 1 uA, 0 for 0.7 ms at 22 ms,
*             1 uA again (PG must stay high through 19.9-25 ms: pg_falls_hold = 0)
*   28-35 ms  VOUT pulled slowly down by a 1 ohm bench source ramping 0.9 -> 0.6 V over 5 ms
*             (it overpowers the pass device, which then runs at several mA; the supply's wiring is
*             1 ohm here so that VIN stays in range meanwhile),
*             released at 35 ms (case 2: PG must fall near its falling threshold and rise again once
*             VOUT is back above 0.81 V): vout_pg_fall_v, vout_pg_rerise_v
* measure/pg_seq.tcl also prints the lowest VOUT at any PG rising edge (>= 0.81 V).
.param cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc
* the supply comes up from 0 V in 10 us and the run starts from that discharged state (uic):
* no operating point is solved, since res_xhigh_po admits false ones (seen: VOUT = -244 V)
Vsup VSUP 0 pwl(0 0 10u {vdd} 12m {vdd} 12.01m 1.1 12.5m 1.1 12.51m {vdd})
Rsup VSUP VIN 1
Ven ENS 0 pwl(0 0 100u 0 100.01u {vdd})
Ren ENS EN 1k
Xdut VIN 0 EN VOUT PG stavreg
* the wake domain: its load current (benches/wake_load.inc), its own decoupling, PG into a CMOS input
Iload 0 LD pwl(0 0 20m 0 20.00001m 1u 22m 1u 22.00001m 0 22.7m 0 22.70001m 1u)
Xload VOUT LD wake_load
Cext VOUT 0 {cext}
Cpg PG 0 5f
* the slow pull-down: a bench source through 1 ohm, connected from 28 to 35 ms only
Vf VF 0 pwl(0 0.9 28m 0.9 33m 0.6)
Bf VOUT VF I = (time > 28m && time < 35m) ? v(VOUT,VF)/1 : 0
.control
set num_threads=1
tran 5u 45m uic
let vin = v(vin)
let en = v(en)
let vout = v(vout)
let pg = v(pg)
set wr_singlescale
set wr_vecnames
wrdata pg_seq.txt vin en vout pg
.endc
.end
