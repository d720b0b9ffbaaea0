* ==================================================================================================
* en_buf_thr.sp  en_buf alone: EN's switching point
* ==================================================================================================
* ---- supply, EN swept through 1 kOhm, lock-out and reference ready -------------------------------
Vsup   VSUP   0       {vdd}
Rsup   VSUP   VIN     10
Ven    ENS    0       0
Ren    ENS    EN      1k
Vok    OKS    0       {vdd}
Rref   OKS    REF_OK  1k
Ruv    OKS    UV_OK   1k
Xdut   VIN    0       EN  REF_OK  ENI  EN_B  RDY  RDY_B  UV_OK  en_buf

* ---- loads: the gates that each output drives in the IP ------------------------------------------
Ceni   ENI    0       50f
Cenb   EN_B   0       50f
Crdy   RDY    0       50f
Crdyb  RDY_B  0       20f

.control
set num_threads=1
op
let vtop = v(vsup)
dc Ven 0 $&vtop 1m
let vs     = v(vsup)[0]
let half   = vs / 2
let rdy_lo = v(rdy)[0] / vs
let rdy_hi = v(rdy)[length(v(rdy)) - 1] / vs
* a value that fails the row unless RDY follows EN from low to high (R10)
let en_thr = -1
meas dc en_thr when v(eni)=half rise=1
let frac = en_thr / vs
if rdy_lo > 0.1 | rdy_hi < 0.9
  let frac = -1
end
echo "en_threshold_frac = $&frac"
echo "rdy_low_frac = $&rdy_lo"
echo "rdy_high_frac = $&rdy_hi"
.endc
.end
