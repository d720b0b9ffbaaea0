* pg_seq: power-good across enables, EN glitches and both input ramps (design review R7)
* One run of 77 ms, output capacitance 100 pF inside plus {cext} outside (100 or 200 pF), 1 uA load:
*   0-12 ms   VIN ramps 0 -> {vdd} in 10 ms with EN tied to VIN
*   12, 20, 28 ms  EN low for 0.3, 1 and 3 ms, then re-enabled (a partly discharged VOUT)
*   40 ms     VIN falls to 0 in 10 us, stays 1 ms, ramps back in 1 us, EN tied to VIN
*   51, 53 ms EN low glitches of 20 ns and 1 us
*   55-59 ms  EN low, with high glitches of 20 ns (57 ms) and 1 us (58 ms); re-enabled at 59 ms
*   69 ms     VIN falls to 0 in 10 us, stays 1 ms, ramps back in 100 us (EN tied to VIN)
* (the 100 ms ramp of the review of the first circuit, C3, is the bench pg_ramp)
* EN edges are 10 ns, through 1 kOhm. measure/pg_seq.tcl prints the lowest VOUT at any PG rising
* edge (row: >= 0.81 V), the most PG rises within one enable (<= 1), the fewest within an enable
* longer than 5 ms (>= 1) and the rises while EN is low (0).
.param cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc
Vsup VSUP 0 pwl(0 0 10m {vdd} 40m {vdd} 40.01m 0 41m 0 41.001m {vdd}
+ 69m {vdd} 69.01m 0 70m 0 70.1m {vdd})
Rsup VSUP VIN 10
Ven ENS 0 pwl(0 0 10m {vdd}
+ 12m {vdd} 12.00001m 0 12.3m 0 12.30001m {vdd}
+ 20m {vdd} 20.00001m 0 21m 0 21.00001m {vdd}
+ 28m {vdd} 28.00001m 0 31m 0 31.00001m {vdd}
+ 40m {vdd} 40.01m 0 41m 0 41.001m {vdd}
+ 51m {vdd} 51.00001m 0 51.00002m 0 51.00003m {vdd}
+ 53m {vdd} 53.00001m 0 53.001m 0 53.00101m {vdd}
+ 55m {vdd} 55.00001m 0 57m 0 57.00001m {vdd} 57.00002m {vdd} 57.00003m 0
+ 58m 0 58.00001m {vdd} 58.001m {vdd} 58.00101m 0 59m 0 59.00001m {vdd}
+ 69m {vdd} 69.01m 0 70m 0 70.1m {vdd})
Ren ENS EN 1k
Xdut VIN 0 EN VOUT PG stavreg
* the wake domain: its load current (benches/wake_load.inc), its own decoupling, PG into a CMOS input
Iload 0 LD 1u
Xload VOUT LD wake_load
Cext VOUT 0 {cext}
Cpg PG 0 5f
.control
set num_threads=1
* VIN starts at 0 V: every node starts discharged (uic), which is the power-up state itself
tran 5u 77m uic
let vin = v(vin)
let en = v(en)
let vout = v(vout)
let pg = v(pg)
set wr_singlescale
set wr_vecnames
wrdata pg_seq.txt vin en vout pg
.endc
.end
