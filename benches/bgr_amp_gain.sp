* ==================================================================================================
* bgr_amp_gain.sp  bgr_amp alone: DC gain and input offset
* ==================================================================================================
.param vcm=0.5
* ---- supply, enable ------------------------------------------------------------------------------
Vsup   VSUP  0     {vdd}
Rsup   VSUP  VIN   10
Venb   ENBS  0     0
Renb   ENBS  EN_B  1k
* ---- tail: 10 nA copied by an lvt mirror, as the core's P6 feeds IB_AMP --------------------------
Iref   RD    0     10n
XPD    RD    RD    VIN   VIN   sky130_fd_pr__pfet_01v8_lvt  W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC    IBM   RD    VIN   VIN   sky130_fd_pr__pfet_01v8_lvt  W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vib    IBM   IB    0
* ---- inputs at V_EB through the source impedance of the core's diode branches (~3 MOhm) ----------
Vcm    CM    0     {vcm}
Vd     DP    CM    0
Rinp   DP    INP   3meg
Rinn   CM    INN   3meg
* ---- load: the core's seven mirror gates and the loop capacitor ----------------------------------
XLD    0     OUT   VIN   VIN   sky130_fd_pr__pfet_01v8_lvt  W=28 L=20 nf=1 ad=8.12 as=8.12 pd=56.6 ps=56.6
XCL    OUT   VIN   sky130_fd_pr__cap_mim_m3_1  W=50 L=50 MF=1
Xdut   VIN   0     EN_B  INP   INN   OUT   IB    bgr_amp
.control
set num_threads=1
dc Vd -10m 10m 0.1m
let bal  = v(out) - v(xdut.dio)
let gain = -deriv(v(out))
let ib   = 1e9*i(Vib)
meas dc vos_at   when bal=0
meas dc gain_at  find gain when bal=0
meas dc ib_at    find ib   when bal=0
let gain_db = 20*log10(gain_at)
let outv    = v(out)
meas dc out_at   find outv when bal=0
echo "gain_db = $&gain_db"
echo "tail_na = $&ib_at"
echo "out_v = $&out_at"
.endc
.end
