* ==================================================================================================
* ldo_ea_gain.sp  ldo_ea alone: open-loop DC gain at the working point
* ==================================================================================================
.param vref=0.5
* ---- supply; RDY and ENI high through 1 kOhm -----------------------------------------------------
Vsup   VSUP  0     {vdd}
Rsup   VSUP  VIN   10
Vrdy   RDYS  0     {vdd}
Rrdy   RDYS  RDY   1k
Reni   RDYS  ENI   1k
* ---- IB: the core's 10 nA IB_EA, copied by an lvt mirror as P4 ----------------------------------
Iref   RD    0     10n
XPD    RD    RD    VIN   VIN   sky130_fd_pr__pfet_01v8_lvt  W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPC    IBM   RD    VIN   VIN   sky130_fd_pr__pfet_01v8_lvt  W=8 L=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vib    IBM   IB    0
* ---- REF: VREF through the core's source (R3 and CREF); FB through the divider's 4.5 MOhm --------
Vref   REFS  0     {vref}
Rref   REFS  REF   49.5meg
Cref   REF   0     1.8p
Vfb    FBS   0     {vref}
Rfb    FBS   FB    4.5meg
* ---- GATE and CX loaded as by ldo_pass: pass gate, CG, Cc to VOUT held at 0.9 V through 1 kOhm ---
Vop    VOP   0     0.9
Rop    VOP   VOUT  1k
XPASS  VOUT  GATE  VIN   VIN   sky130_fd_pr__pfet_01v8  W=200 L=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
XCG    GATE  VIN   sky130_fd_pr__cap_mim_m3_1  W=32 L=32 MF=1
XCC    CX    VOUT  sky130_fd_pr__cap_mim_m3_1  W=43 L=43 MF=4
* ---- the working point: GATE 0.6 V below VIN, as the pass needs it near 1 uA --------------------
Vtgt   TGT   0     {vdd - 0.6}
Xdut   VIN   0     RDY   IB    REF   FB    GATE  CX    ENI   ldo_ea
.control
set num_threads=1
dc Vfb 0.4935 0.5035 50u
let target = v(tgt)[0]
let gate   = v(gate)
let gain   = deriv(v(gate))
let ib     = 1e9*i(Vib)
let fb_at   = 0
let gain_at = 0
let ib_at   = 0
meas dc fb_at   when gate=v(tgt)
meas dc gain_at find gain when gate=v(tgt)
meas dc ib_at   find ib   when gate=v(tgt)
let gate_lo = minimum(gate)
let gate_hi = maximum(gate)
* alive (R10): GATE crosses the working point inside the sweep, the tail draws its 10 nA;
* the current limit holds GATE near 0.7 V below VIN at ff_hot, so only 50 mV either side is asked
let alive = (gate_lo lt target - 0.05) * (gate_hi gt target + 0.05) * (ib_at gt 5) * (ib_at lt 20) * (gain_at gt 1)
let gain_db = -1
if alive
  let gain_db = 20*log10(gain_at)
end
let offset_mv = 1000*(fb_at - v(refs)[0])
echo "gain_db = $&gain_db"
echo "offset_mv = $&offset_mv"
echo "tail_na = $&ib_at"
echo "gate_lo = $&gate_lo"
echo "gate_hi = $&gate_hi"
.endc
.end
