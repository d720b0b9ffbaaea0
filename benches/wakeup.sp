* ==================================================================================================
* wakeup.sp  wake-up from EN to VOUT settled with PG high
* ==================================================================================================
.param iload=0 cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply from 0 V in 10 us; EN edge at 100 us, 10 ns, through 1 kOhm --------------------------
Vsup   VSUP  0    pwl(0 0 10u {vdd})
Rsup   VSUP  VIN  10
Ven    ENS   0    pwl(0 0 100u 0 100.01u {vdd})
Ren    ENS   EN   1k
Xdut   VIN   0    EN  VOUT  PG  stavreg

* ---- wake domain: load, decoupling beside the 100 pF inside, PG into a CMOS input ----------------
Iload  0     LD   {iload}
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
* no operating point: res_xhigh_po admits false ones (seen: VOUT = -244 V)
* 30 ms after EN: the wake-up is VOUT's last entry into its 1 % band, PG high to the end (R10)
tran 5u 30.2m uic
let vin  = v(vin)
let en   = v(en)
let vout = v(vout)
let pg   = v(pg)
set wr_singlescale
set wr_vecnames
* for measure/wakeup.tcl
wrdata wakeup.txt vin en vout pg
.endc
.end
