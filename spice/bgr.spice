* bgr: the reference of stavreg = bgr_core + bgr_amp + bgr_startup.
* Hand-written level above the xschem leaf cells (netlisted by the build into build/cells/).
* VREF = 0.5 V from the current-mode core; IB_EA and IB_PG are ~10 nA copies of the core current
* sourced into the regulator's amplifier and the power-good comparator.
*
* Ports (bgr)
*   VIN GND   supply, 1.5-1.95 V
*   ENI EN_B  restored enable and its complement (from en_buf)
*   VREF      0.5 V reference (a 50 MOhm node: gates only)
*   IB_EA IB_PG  bias currents (sourced)
*   REF_OK    core current detected, enable high (to en_buf and pg_comp)
.subckt bgr_open VIN GND ENI EN_B VREF IB_EA IB_PG REF_OK VGA VGB
* bgr_open has the loop opened at VG: VGA is bgr_amp's output, VGB the core's mirror gates (with
* the kick, the off-state pull-up and the compensation capacitor). bgr closes it.
* core: ENI (not EN_B) drives its PMOS pull-up on VG, so the pull-up reaches VIN (design review R9)
Xcore VIN GND ENI VGB VA VB VREF IB_EA IB_PG IB_AMP IB_DET bgr_core
* amplifier: VA on the inverting side of VG, VB on the non-inverting side; VG rises when VB > VA,
* which cuts the core current (VB moves more than VA for a current change: negative feedback)
Xamp VIN GND EN_B VA VB VGA IB_AMP bgr_amp
Xstart VIN GND ENI VGB VA IB_DET REF_OK bgr_startup
* estimated wire loads between the three cells (they sit side by side)
Cw_vg VGB GND 5f
Cw_va VA GND 5f
Cw_vb VB GND 5f
Cw_ibamp IB_AMP GND 3f
Cw_ibdet IB_DET GND 3f
.ends bgr_open

.subckt bgr VIN GND ENI EN_B VREF IB_EA IB_PG REF_OK
Xb VIN GND ENI EN_B VREF IB_EA IB_PG REF_OK VG VG bgr_open
.ends bgr
