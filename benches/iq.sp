* ==================================================================================================
* iq.sp  input current, enabled and shut down, at no load
* ==================================================================================================
.param cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice

* ---- supply from 0 V in 10 us; EN high at 100 us, low at 10 ms, through 1 kOhm -------------------
Vsup   VSUP  0    pwl(0 0 10u {vdd})
Rsup   VSUP  VIN  10
Ven    ENS   0    pwl(0 0 100u 0 100.01u {vdd} 10m {vdd} 10.00001m 0)
Ren    ENS   EN   1k
Xdut   VIN   0    EN  VOUT  PG  stavreg
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
* no operating point: res_xhigh_po admits false ones (seen: VOUT = -244 V)
* 12 ms off: Cc and 200 pF discharged before the last 1 ms (18 MOhm divider: 3.6 ms a time constant)
tran 5u 22m uic
let iin  = -i(vsup)
let en   = v(en)
let vout = v(vout)
let vref = v(xdut.xs.vref)
set wr_singlescale
set wr_vecnames
* for measure/iq.tcl
wrdata iq.txt iin en vout vref
.endc
.end
