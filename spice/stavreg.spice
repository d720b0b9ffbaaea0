* ==================================================================================================
* stavreg.spice  top level: always-on reference and capless 0.9 V LDO
* ==================================================================================================
* ---- both loops opened, each block's supply apart; nothing ideal inside ---------------------------
* VGA/VGB: bandgap opened at VG; FBD/FBE: regulator opened at FB
* VIN_EN, VIN_BGR, VIN_LDO, VIN_UV, VIN_PG: one net in the IP; the iq bench keeps them apart
* EN: CMOS at VIN, no internal pull
.subckt stavreg_split VIN_EN VIN_BGR VIN_LDO VIN_UV VIN_PG GND EN VOUT PG VGA VGB FBD FBE
* enable buffer: RDY = ENI and REF_OK and UV_OK
Xen VIN_EN GND EN REF_OK ENI EN_B RDY RDY_B UV_OK en_buf
* VREF 0.5 V; bias copies IB_EA, IB_PG
Xbgr VIN_BGR GND ENI EN_B VREF IB_EA IB_PG REF_OK VGA VGB bgr_open
* VOUT 0.9 V, 0-1 uA, 100 pF inside; PGS tap for power-good
Xldo VIN_LDO GND RDY IB_EA VREF VOUT PGS FBD FBE ENI ldo_open
* UV_OK above 1.385 V rising, 1.32 V falling, once REF_OK and VIN have held for about 1 ms
Xuv VIN_UV GND ENI VREF UV_OK REF_OK IB_PG uvlo
* PG: PGS above VREF, and RDY, and a delay after RDY
Xpg VIN_PG GND RDY IB_PG PGS VREF PG pg_comp
* wire load estimates between the blocks, about 100 um each
Cw_vref   VREF    GND  10f
Cw_ibea   IB_EA   GND  10f
Cw_ibpg   IB_PG   GND  10f
Cw_rdy    RDY     GND  10f
Cw_refok  REF_OK  GND  5f
Cw_pgs    PGS     GND  5f
Cw_uvok   UV_OK   GND  5f
.ends stavreg_split

* ---- both loops opened ---------------------------------------------------------------------------
.subckt stavreg_open VIN GND EN VOUT PG VGA VGB FBD FBE
Xs VIN VIN VIN VIN VIN GND EN VOUT PG VGA VGB FBD FBE stavreg_split
.ends stavreg_open

* ---- both loops closed ---------------------------------------------------------------------------
.subckt stavreg VIN GND EN VOUT PG
Xs VIN VIN VIN VIN VIN GND EN VOUT PG VG VG FB FB stavreg_split
.ends stavreg
