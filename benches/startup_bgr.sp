* ==================================================================================================
* startup_bgr.sp  bandgap start-up alone, for the sample run (R1)
* ==================================================================================================
.param ramp=1u
.include $ROOT/spice/bgr.spice

* ---- sources and loads ---------------------------------------------------------------------------
* VIN from 0 V in {ramp}
Vsup   VSUP    0       pwl(0 0 {ramp} {vdd})
Rsup   VSUP    VIN     10
* EN tied to VIN through 1 kOhm, as en_buf gives it: ENI follows VIN, EN_B stays low
Reni   VIN     ENI     1k
Renb   EN_B    0       1k
Xbgr   VIN     0       ENI  EN_B  VREF  IB_EA  IB_PG  REF_OK  bgr
* NMOS diodes sized like the stages they feed
XDEA   IB_EA   IB_EA   0    0     sky130_fd_pr__nfet_01v8  W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPG   IB_PG   IB_PG   0    0     sky130_fd_pr__nfet_01v8  W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cref   VREF    0       10f
Cok    REF_OK  0       10f
* the reading time as a node
Vtr    TREAD   0       {ramp + 5m}

* ---- run: VREF {ramp} + 5 ms after the start -----------------------------------------------------
.control
set num_threads=1
tran 20u 15.2m uic
let tr = v(tread)[0]
meas tran vref_v     find v(vref)   at=$&tr
meas tran vref_max_v max  v(vref)
meas tran refok_v    find v(ref_ok) at=$&tr
.endc
.end
