* ==================================================================================================
* cout_mos_cap.sp  cout_mos alone: capacitance at 0.9 V
* ==================================================================================================
* ---- VOUT at 0.9 V with 10 mV of AC, through 1 kOhm; its current read ----------------------------
Vs     VS    0     dc 0.9 ac 0.01
Rs     VS    VM    1k
Vm     VM    VOUT  0
Xdut   VOUT  0     cout_mos
.control
set num_threads=1
op
let vout_dc = v(vout)
ac dec 10 100 10k
let y       = i(Vm)/v(vout)
let cap_v   = 1e12*imag(y)/(2*pi*frequency)
let g_v     = abs(real(y)/imag(y))
meas ac c_at    find cap_v at=1k
meas ac g_at    find g_v   at=1k
let cap_pf  = c_at
let g_ratio = g_at
let vout_dc = op1.vout_dc
* alive (R10): VOUT held at 0.9 V (no path to ground) and the admittance a capacitor's
* (conductance under 1 % of the susceptance); otherwise a failing value
if (abs(vout_dc - 0.9) gt 1e-3) or (g_ratio gt 0.01)
  let cap_pf = 0
end
echo "vout_dc_v = $&vout_dc"
echo "g_ratio = $&g_ratio"
echo "cap_pf = $&cap_pf"
.endc
.end
