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

* ---- each block's supply through its own ammeter: the shares of the input current ----------------
Vmen   VIN   VEN  0
Vmbgr  VIN   VBG  0
Vmldo  VIN   VLD  0
Vmuv   VIN   VUV  0
Vmpg   VIN   VPG  0
Xdut   VEN   VBG  VLD  VUV  VPG  0  EN  VOUT  PG  VG  VG  FB  FB  stavreg_split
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
let vref = v(xdut.vref)
let i_en_buf  = i(vmen)
let i_bgr     = i(vmbgr)
let i_ldo     = i(vmldo)
let i_uvlo    = i(vmuv)
let i_pg_comp = i(vmpg)
set wr_singlescale
set wr_vecnames
* for measure/iq.tcl
wrdata iq.txt iin en vout vref i_en_buf i_bgr i_ldo i_uvlo i_pg_comp
.endc
.end
