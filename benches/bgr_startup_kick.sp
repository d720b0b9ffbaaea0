* ==================================================================================================
* bgr_startup_kick.sp  bgr_startup alone: kick current, REF_OK delay
* ==================================================================================================
* ---- supply from 0 V in 1 us, enable with a 10 ns edge at 5 us -----------------------------------
Vsup   VSUP  0     pwl(0 0 1u {vdd})
Rsup   VSUP  VIN   10
Ven    ENS   0     pwl(0 0 5u 0 5.01u {vdd})
Ren    ENS   ENI   1k
* ---- IB_DET: the core's 10 nA copy, off until 50 us, through an lvt mirror -----------------------
Iref   RD    0     pwl(0 0 50u 0 51u 10n)
XPD    RD    RD    VIN   VIN   sky130_fd_pr__pfet_01v8_lvt  W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC    IB_DET RD   VIN   VIN   sky130_fd_pr__pfet_01v8_lvt  W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- VG: the amplifier's output, about a V_SG below VIN, through 100 kOhm ------------------------
Vvg    VGS   0     {vdd - 0.6}
Vvgm   VGS   VGA   0
Rvg    VGA   VG    100k
* ---- VA: Q1 and its 5 nA branch ------------------------------------------------------------------
Iva    VIN   VA    5n
XQ1    0     0     VA    sky130_fd_pr__pnp_05v5_W3p40L3p40
* ---- REF_OK into a CMOS input --------------------------------------------------------------------
XLN    OKN   REF_OK 0    0     sky130_fd_pr__nfet_01v8  W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP    OKN   REF_OK VIN  VIN   sky130_fd_pr__pfet_01v8  W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdut   VIN   0     ENI   VG    VA    IB_DET REF_OK bgr_startup
.control
set num_threads=1
tran 0.5u 1.5m uic
let kick = 1e9*i(Vvgm)
meas tran kick_armed find kick      at=45u
meas tran ok_early   max  v(ref_ok) from=10u to=49u
meas tran t_ok       when v(ref_ok)=0.5*v(vin) rise=1 td=50u
meas tran kick_late  find kick      at=1.45m
meas tran ok_late    find v(ref_ok) at=1.45m
meas tran vin_late   find v(vin)    at=1.45m
let refok_delay_us = 1e6*(t_ok - 50u)
let kick_off_pa    = 1e3*abs(kick_late)
* alive (R10): the kick was armed, REF_OK was low before the current and is high at the end;
* otherwise a failing value
if (kick_armed lt 10) or (ok_early gt 0.1*vin_late) or (ok_late lt 0.9*vin_late)
  let kick_off_pa = 1e6
end
echo "kick_armed_na = $&kick_armed"
echo "refok_delay_us = $&refok_delay_us"
echo "kick_off_pa = $&kick_off_pa"
.endc
.end
