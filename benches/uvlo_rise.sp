* ==================================================================================================
* uvlo_rise.sp  uvlo alone: VIN at UV_OK's rise on a slow ramp
* ==================================================================================================
* ---- VIN from 1.3 to 1.6 V at 2 mV/ms through 10 ohm; ENI and REF_OK tied to it through 1 kOhm --
Vsup   VSUP  0     pwl(0 1.3  150m 1.6)
Rsup   VSUP  VIN   10
Reni   VIN   ENI   1k
Rrok   VIN   REF_OK 1k

* ---- IB: 10 nA from an lvt mirror into pg_comp's bias diode (uvlo's gates share it) ------------
Iref   RD    0     10n
XPD    RD    RD    VIN   VIN   sky130_fd_pr__pfet_01v8_lvt  W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC    IB    RD    VIN   VIN   sky130_fd_pr__pfet_01v8_lvt  W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB0   IB    IB    0     0     sky130_fd_pr__nfet_01v8  W=1 L=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

* ---- VREF through the core's 49.5 MOhm and CREF ------------------------------------------------
Vref   VR    0     0.5
Rref   VR    VREF  49.5meg
Cref   VREF  0     1.8p
Xdut   VIN   0     ENI   VREF  UV_OK REF_OK IB  uvlo
* UV_OK into en_buf's gate
Cuv    UV_OK 0     5f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
tran 20u 150m
let half = 0.5 * v(vin)
meas tran t_rise when v(uv_ok)=half rise=1
meas tran vin_rise find v(vin) at=t_rise
meas tran uv_start max v(uv_ok) from=1m to=5m
meas tran uv_end   find v(uv_ok) at=150m
* alive: UV_OK low at 1.3 V and high at 1.6 V; a failing value otherwise
if (uv_start > 0.3) | (uv_end < 1.2)
  let vin_rise = 0
end
echo "vin_rise_v = $&vin_rise"
.endc
.end
