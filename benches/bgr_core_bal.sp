* ==================================================================================================
* bgr_core_bal.sp  bgr_core alone: VG and VREF where VA = VB
* ==================================================================================================
* ---- supply, enable, VG through 1 kOhm -----------------------------------------------------------
Vsup   VIN   0     {vdd}
Veni   ENS   0     {vdd}
Reni   ENS   ENI   1k
Vvg    VGS   0     {vdd}
Rvg    VGS   VG    1k
Xdut   VIN   0     ENI  VG  VA  VB  VREF  IB_EA  IB_PG  IB_AMP  IB_DET  bgr_core

* ---- loads: the stages that the copies feed ------------------------------------------------------
VmEA   IB_EA   LEA   0
VmPG   IB_PG   LPG   0
VmAMP  IB_AMP  LAMP  0
VmDET  IB_DET  LDET  0
XLEA   LEA   LEA   0  0  sky130_fd_pr__nfet_01v8  W=1  L=8  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XLPG   LPG   LPG   0  0  sky130_fd_pr__nfet_01v8  W=1  L=8  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XLAMP  LAMP  LAMP  0  0  sky130_fd_pr__nfet_01v8  W=1  L=8  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XLDET  LDET  LDET  0  0  sky130_fd_pr__nfet_01v8  W=1  L=8  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* bgr_amp's input gates on VA and VB, the regulator's and comparator's on VREF
Cva    VA    0     5f
Cvb    VB    0     5f
Cref   VREF  0     20f

* ---- run: VG swept up to 0.2 V below VIN ---------------------------------------------------------
.control
set num_threads=1
op
let vtop = v(vin) - 0.2
dc vvg 0.2 $&vtop 0.002
let vd   = v(va) - v(vb)
let ibea = 1e9 * i(vmea)
* values that fail the row unless the sweep crosses VA = VB (a dead or stuck core, R10)
let vg_bal  = 0
let vrf_bal = 0
let ib_bal  = 0
let va_bal  = 0
meas dc vg_bal  when vd=0 cross=1
meas dc vrf_bal find v(vref) when vd=0 cross=1
meas dc ib_bal  find ibea    when vd=0 cross=1
meas dc va_bal  find v(va)   when vd=0 cross=1
echo "vg_bal_v = $&vg_bal"
echo "vref_bal_v = $&vrf_bal"
echo "branch_na = $&ib_bal"
echo "va_bal_v = $&va_bal"
.endc
.end
