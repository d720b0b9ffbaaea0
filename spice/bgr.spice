* ==================================================================================================
* bgr.spice  0.5 V nanoamp reference: core, amplifier and start-up
* ==================================================================================================
* ---- loop opened at VG: VGA amplifier output, VGB core mirror gates ------------------------------
.subckt bgr_open VIN GND ENI EN_B VREF IB_EA IB_PG REF_OK VGA VGB
* VREF: a 50 MOhm node, gates only
* ENI, not EN_B, drives the PMOS pull-up on VG: it reaches VIN (design review R9)
Xcore VIN GND ENI VGB VA VB VREF IB_EA IB_PG IB_AMP IB_DET bgr_core
* VA inverting, VB non-inverting: VB > VA raises VG, cuts the core current (negative feedback)
Xamp VIN GND EN_B VA VB VGA IB_AMP bgr_amp
Xstart VIN GND ENI VGB VA IB_DET REF_OK bgr_startup
* wire load estimates, the three cells side by side
Cw_vg     VGB     GND  5f
Cw_va     VA      GND  5f
Cw_vb     VB      GND  5f
Cw_ibamp  IB_AMP  GND  3f
Cw_ibdet  IB_DET  GND  3f
.ends bgr_open

* ---- loop closed ---------------------------------------------------------------------------------
.subckt bgr VIN GND ENI EN_B VREF IB_EA IB_PG REF_OK
Xb VIN GND ENI EN_B VREF IB_EA IB_PG REF_OK VG VG bgr_open
.ends bgr
