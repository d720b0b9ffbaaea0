* ==================================================================================================
* ldo_pass_drive.sp  ldo_pass alone: pass current at a fixed gate drive
* ==================================================================================================
.param vsg=1.0
* ---- supply, RDY high (clamp off) ----------------------------------------------------------------
Vsup   VSUP  0     {vdd}
Rsup   VSUP  VIN   10
Vrdy   RDYS  0     {vdd}
Rrdy   RDYS  RDY   1k
* ---- GATE: ldo_ea's output at the low end of its range, through 1 MOhm ---------------------------
Vg     GS    0     {vdd - vsg}
Rg     GS    GATE  1meg
* ---- CX: the cascode's source, through 1 MOhm ----------------------------------------------------
Vcx    CXS   0     0.3
Rcx    CXS   CX    1meg
* ---- VOUT held at 0.9 V, its current read --------------------------------------------------------
Vout   VOUT  0     0.9
Xdut   VIN   RDY   GATE  VOUT  CX    ldo_pass
.control
set num_threads=1
op
let pass_ua  = 1e6*i(Vout)
let gate_err = abs(v(gate) - v(gs))
let vsg_on   = v(vin) - v(gate)
alter Vrdy dc = 0
op
let off_na   = 1e9*i(Vout)
let vsg_off  = v(vin) - v(gate)
let pass_ua  = op1.pass_ua
let vsg_on   = op1.vsg_on
let gate_err = op1.gate_err
* alive (R10): GATE at its drive while RDY is high (no current through its 1 MOhm), the clamp
* lifting it to VIN and turning the device off while RDY is low; otherwise a failing value
if (gate_err gt 0.01) or (vsg_off gt 0.05) or (off_na gt 10*pass_ua)
  let pass_ua = 0
end
echo "vsg_on_v = $&vsg_on"
echo "vsg_off_v = $&vsg_off"
echo "off_na = $&off_na"
echo "pass_ua = $&pass_ua"
.endc
.end
