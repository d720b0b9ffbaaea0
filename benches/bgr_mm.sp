* ==================================================================================================
* bgr_mm.sp  bandgap mismatch: VREF and mirror ratios (R3)
* ==================================================================================================
.include $ROOT/spice/bgr.spice

* ---- sources and loads ---------------------------------------------------------------------------
Vsup   VSUP    0       {vdd}
Rsup   VSUP    VIN     10
* enable through 1 kOhm
Veni   ENS     0       {vdd}
Reni   ENS     ENI     1k
Venb   ENBS    0       0
Renb   ENBS    EN_B    1k
Xbgr   VIN     0       ENI  EN_B  VREF  IB_EA  IB_PG  REF_OK  bgr
* NMOS diodes sized like ldo_ea's and pg_comp's inputs
XDEA   IB_EA   IB_EA   0    0     sky130_fd_pr__nfet_01v8  W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPG   IB_PG   IB_PG   0    0     sky130_fd_pr__nfet_01v8  W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cref   VREF    0       10f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
* operating point: the end of a 10 ms power-up transient (optran), not Newton's guess (C4)
optran 0 0 0 20u 10m 0
op
let vref = v(vref)
let d1   = v(vin) - v(xbgr.xb.xcore.s1)
let d2   = v(vin) - v(xbgr.xb.xcore.s2)
let d3   = v(vin) - v(xbgr.xb.xcore.s3)
* ratios: source-resistor drops (VIN - Sk)/(VIN - S1) of the degenerated mirror, in % from 1;
* they hold the RSk/RS1 mismatch as well as the current ratio
let r21  = 100*(d2/d1 - 1)
let r31  = 100*(d3/d1 - 1)
* alive (R10): VREF 0.45-0.55 V and P1's drop above 50 mV (about 5 nA); else failing values
let alive = (vref gt 0.45) * (vref lt 0.55) * (d1 gt 0.05)
if alive
else
  let r21 = 1000
  let r31 = 1000
end
echo "vref_v = $&vref"
echo "p2p1_pct = $&r21"
echo "p3p1_pct = $&r31"
.endc
.end
