* stavreg: always-on 0.5 V reference and capless 0.9 V LDO, the top level.
* Hand-written level above the xschem leaf cells (netlisted by the build into build/cells/).
*   en_buf  : EN -> ENI, EN_B, RDY = ENI and REF_OK and UV_OK, RDY_B
*   uvlo    : UV_OK while VIN is above 1.385 V (rising) / 1.32 V (falling)
*   bgr     : nanoamp current-mode bandgap, VREF = 0.5 V, bias copies IB_EA, IB_PG, REF_OK
*   ldo     : ldo_ea + ldo_pass + ldo_div + cout_mos, VOUT = 0.9 V, PGS tap for power-good
*   pg_comp : PGS against VREF, hysteresis, AND RDY AND a delay after RDY -> PG
*
* Ports: VIN GND (1.5-1.95 V supply), EN (CMOS at VIN, no internal pull), VOUT (0.9 V, 0-1 uA,
* 100 pF inside), PG (CMOS at VIN).
*
* stavreg_open brings out the two feedback loops, opened at one node each, for the loop benches:
*   VGA/VGB  the bandgap loop at VG (bgr_amp output / the core's mirror gates)
*   FBD/FBE  the regulator loop at FB (divider tap / ldo_ea input)
* stavreg closes both. Nothing ideal sits inside either.
.subckt stavreg_open VIN GND EN VOUT PG VGA VGB FBD FBE
Xen VIN GND EN REF_OK ENI EN_B RDY RDY_B UV_OK en_buf
Xbgr VIN GND ENI EN_B VREF IB_EA IB_PG REF_OK VGA VGB bgr_open
Xldo VIN GND RDY IB_EA VREF VOUT PGS FBD FBE ldo_open
Xuv VIN GND ENI VREF UV_OK uvlo
Xpg VIN GND RDY IB_PG PGS VREF PG pg_comp
* estimated wire loads on the nets that run between the blocks (about 100 um each)
Cw_vref VREF GND 10f
Cw_ibea IB_EA GND 10f
Cw_ibpg IB_PG GND 10f
Cw_rdy RDY GND 10f
Cw_refok REF_OK GND 5f
Cw_pgs PGS GND 5f
Cw_uvok UV_OK GND 5f
.ends stavreg_open

.subckt stavreg VIN GND EN VOUT PG
Xs VIN GND EN VOUT PG VG VG FB FB stavreg_open
.ends stavreg
