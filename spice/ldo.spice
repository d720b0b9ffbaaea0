* ==================================================================================================
* ldo.spice  capless 0.9 V regulator: amplifier, pass device, divider, capacitor
* ==================================================================================================
* leaf cells (ldo_ea, ldo_pass, ldo_div, cout_mos) come from build/cells, not included here

* ---- loop opened at FB: FBD divider tap, FBE amplifier input -------------------------------------
* loop benches join FBD and FBE through their probe; ldo below ties them
.subckt ldo_open VIN GND RDY IB VREF VOUT PGS FBD FBE ENI
* Gm 0.15-0.18 uS by source degeneration (R5): crossover 0.75-1.2 kHz, 76-89 deg
* a released short or a start from 0 V drives CX up through Cc; the CX catch keeps MC1 on
XEA   VIN GND RDY IB VREF FBE GATE CX ENI ldo_ea
* Cc 14.9 pF VOUT to CX (cascode compensation): no RHP zero, no Rz; CG holds GATE to VIN
XPASS VIN RDY GATE VOUT CX ldo_pass
* FB = 0.5512 VOUT (0.9 V with ldo_ea's offset at tt); PGS = VOUT 0.5/0.84
XDIV  VOUT FBD PGS GND ldo_div
* 100 pF
XCOUT VOUT GND cout_mos
* ---- wire load estimates -------------------------------------------------------------------------
* GATE: ldo_ea output to pass gate and clamp, about 100 um of metal2
Cwg   GATE  GND  10f
* CX: ldo_ea cascode source to Cc, about 100 um
Cwx   CX    GND  10f
* FB: divider tap to ldo_ea input, short
Cwfd  FBD   GND  3f
Cwfe  FBE   GND  3f
* VOUT: pass drain, divider top, MOS capacitor and pin, about 300 um of wide metal
Cwo   VOUT  GND  30f
* PGS: divider tap to pg_comp
Cwp   PGS   GND  5f
* VREF, IB, RDY: in stavreg.spice, once
.ends ldo_open

* ---- loop closed: FBD and FBE on one net FB ------------------------------------------------------
.subckt ldo VIN GND RDY IB VREF VOUT PGS ENI
XL VIN GND RDY IB VREF VOUT PGS FB FB ENI ldo_open
.ends ldo
