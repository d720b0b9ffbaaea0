* wakeup: EN rises with a 10 ns edge at 100 us (through 1 kOhm); load {iload}; 200 pF in all
* (100 pF inside plus {cext} outside). The run lasts 30 ms after EN so that the wake-up is the
* last entry of VOUT into +-1 % of its final value with PG high to the end (R10), measured by
* measure/wakeup.tcl from wakeup.txt; it also prints vout_max_v, the highest VOUT (R8).
.param iload=0 cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
* the supply comes up from 0 V in 10 us and the run starts from that discharged state (uic):
* no operating point is solved, since res_xhigh_po admits false ones (seen: VOUT = -244 V)
Vsup VSUP 0 pwl(0 0 10u {vdd})
Rsup VSUP VIN 10
Ven ENS 0 pwl(0 0 100u 0 100.01u {vdd})
Ren ENS EN 1k
Xdut VIN 0 EN VOUT PG stavreg
* the wake domain's load: the current set by Iload (1 V a microampere on LD), falling to zero as
* VOUT falls below about 50 mV (a real load cannot pull a supply below ground)
Iload 0 LD {iload}
Rld LD 0 1meg
Bload VOUT 0 I = 1e-6*v(LD)*0.5*(1 + tanh((v(VOUT) - 0.05)/0.01))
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
