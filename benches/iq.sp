* iq: input current of the whole circuit at no load, from one transient (R10)
* The supply comes up in 10 us, EN rises at 100 us; the enabled current is averaged over 9-10 ms (VOUT and VREF checked alive over
* the same window); EN falls at 10 ms and the shutdown current is averaged over the last 1 ms of
* 12 ms off (21-22 ms), after Cc and the output capacitance have discharged (200 pF through the
* 18 MOhm divider: 3.6 ms a time constant); vout_off_v is VOUT at the end (R9). measure/iq.tcl
* reads iq.txt.
.param cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
* the supply comes up from 0 V in 10 us and the run starts from that discharged state (uic):
* no operating point is solved, since res_xhigh_po admits false ones (seen: VOUT = -244 V)
Vsup VSUP 0 pwl(0 0 10u {vdd})
Rsup VSUP VIN 10
Ven ENS 0 pwl(0 0 100u 0 100.01u {vdd} 10m {vdd} 10.00001m 0)
Ren ENS EN 1k
Xdut VIN 0 EN VOUT PG stavreg
Cext VOUT 0 {cext}
Cpg PG 0 5f
.control
set num_threads=1
tran 5u 22m uic
let iin = -i(vsup)
let en = v(en)
let vout = v(vout)
let vref = v(xdut.xs.vref)
set wr_singlescale
set wr_vecnames
wrdata iq.txt iin en vout vref
.endc
.end
