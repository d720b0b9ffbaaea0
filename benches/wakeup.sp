* wakeup: EN rises with a 10 ns edge at 100 us (through 1 kOhm); load {iload}; 200 pF in all
* (100 pF inside plus {cext} outside). The run lasts 30 ms after EN so that the wake-up is the
* last entry of VOUT into +-1 % of its final value with PG high to the end (R10), measured by
* measure/wakeup.tcl from wakeup.txt; it also prints vout_max_v, the highest VOUT (R8).
.param iload=0 cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc
* the supply comes up from 0 V in 10 us and the run starts from that discharged state (uic):
* no operating point is solved, since res_xhigh_po admits false ones (seen: VOUT = -244 V)
Vsup VSUP 0 pwl(0 0 10u {vdd})
Rsup VSUP VIN 10
Ven ENS 0 pwl(0 0 100u 0 100.01u {vdd})
Ren ENS EN 1k
Xdut VIN 0 EN VOUT PG stavreg
* the wake domain: its load current (benches/wake_load.inc), its own decoupling, PG into a CMOS input
Iload 0 LD {iload}
Xload VOUT LD wake_load
Cext VOUT 0 {cext}
Cpg PG 0 5f
.control
set num_threads=1
tran 5u 30.2m uic
let vin = v(vin)
let en = v(en)
let vout = v(vout)
let pg = v(pg)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vin en vout pg
.endc
.end
