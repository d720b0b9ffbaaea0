* ==================================================================================================
* pg_seq.sp  power-good across enables, EN glitches and input ramps (R7)
* ==================================================================================================
.param cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply and enable, EN edges 10 ns through 1 kOhm --------------------------------------------
* VIN: 0 -> {vdd} in 10 ms; at 40 and 69 ms to 0 in 10 us for 1 ms, back in 1 us and 100 us
* (the 100 ms ramp of the first circuit's review, C3, is the bench pg_ramp)
Vsup   VSUP  0    pwl(0 0 10m {vdd} 40m {vdd} 40.01m 0 41m 0 41.001m {vdd}
+                     69m {vdd} 69.01m 0 70m 0 70.1m {vdd})
Rsup   VSUP  VIN  10
* EN: with VIN to 12 ms; low for 0.3, 1 and 3 ms at 12, 20 and 28 ms (a partly discharged VOUT);
* with VIN at 40 ms; low glitches of 20 ns and 1 us at 51 and 53 ms; low 55-59 ms with high
* glitches of 20 ns at 57 ms and 1 us at 58 ms; with VIN at 69 ms
Ven    ENS   0    pwl(0 0 10m {vdd}
+                     12m {vdd} 12.00001m 0 12.3m 0 12.30001m {vdd}
+                     20m {vdd} 20.00001m 0 21m 0 21.00001m {vdd}
+                     28m {vdd} 28.00001m 0 31m 0 31.00001m {vdd}
+                     40m {vdd} 40.01m 0 41m 0 41.001m {vdd}
+                     51m {vdd} 51.00001m 0 51.00002m 0 51.00003m {vdd}
+                     53m {vdd} 53.00001m 0 53.001m 0 53.00101m {vdd}
+                     55m {vdd} 55.00001m 0 57m 0 57.00001m {vdd} 57.00002m {vdd} 57.00003m 0
+                     58m 0 58.00001m {vdd} 58.001m {vdd} 58.00101m 0 59m 0 59.00001m {vdd}
+                     69m {vdd} 69.01m 0 70m 0 70.1m {vdd})
Ren    ENS   EN   1k
Xdut   VIN   0    EN  VOUT  PG  stavreg

* ---- wake domain: 1 uA load, decoupling beside the 100 pF inside, PG into a CMOS input -----------
Iload  0     LD   1u
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
* VIN starts at 0 V: every node starts discharged (uic), which is the power-up state itself
tran 5u 77m uic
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
