* ldo.spice -- capless 0.9 V regulator of stavreg (sky130A)
*
* ldo_ea (REF = VREF, FB) -GATE-> ldo_pass (PMOS pass, clamp on RDY low) -> VOUT; Cc from VOUT to CX
* VOUT -> cout_mos (100 pF), ldo_div (18 MOhm: FB = 0.5512 VOUT, so that VOUT = 0.9 V at tt with
* ldo_ea's systematic offset; PGS = VOUT * 0.5/0.84)
*
* The leaf subcircuits (ldo_ea, ldo_pass, ldo_div, cout_mos) are netlisted from cells/*.sch by the
* build and are not included here.
*
* Loop: cascode (Ahuja) compensation. Cc = 14.9 pF returns from VOUT to CX, the source of
* ldo_ea's output cascode, so its current reaches GATE through the cascode: pole splitting as
* with a Miller capacitor, no right-half-plane zero (no Rz), and GATE carries no Miller charge:
* with CG (2 pF to VIN) it follows VIN on line steps in both directions. ldo_ea's Gm is held to
* 0.15-0.18 uS by source degeneration (R5): crossover 0.75-1.2 kHz, 76-89 deg.
* Large signals: a released short or a start from 0 V makes Cc drive CX up; ldo_ea's CX catch takes
* that charge out above a replica level, so MC1 never cuts off and GATE stays driven.
* FB rising raises GATE and lowers the pass current: negative feedback.
*
* Ports
*   VIN   supply, 1.5-1.95 V          GND   ground / substrate
*   RDY   CMOS at VIN, high = run      IB    about 10 nA sourced into the pin (bandgap copy)
*   VREF  0.5 V, high impedance        VOUT  0.9 V, 0-1 uA
*   PGS   VOUT * 0.5/0.84 for pg_comp

* Loop opened at FB: FBD is the divider tap, FBE the amplifier input. Loop benches join FBD and
* FBE through their probe (voltage and current injection); ldo below ties them.
.subckt ldo_open VIN GND RDY IB VREF VOUT PGS FBD FBE
XEA   VIN GND RDY IB VREF FBE GATE CX ldo_ea
XPASS VIN RDY GATE VOUT CX ldo_pass
XDIV  VOUT FBD PGS GND ldo_div
XCOUT VOUT GND cout_mos
* wire load estimates on the nets between the blocks
* GATE: ldo_ea output to the pass gate and the clamp, about 100 um of metal2
Cwg  GATE GND 10f
* CX: the cascode source in ldo_ea to Cc, about 100 um
Cwx  CX   GND 10f
* FB: divider tap to the ldo_ea input, short
Cwfd FBD  GND 3f
Cwfe FBE  GND 3f
* VOUT: pass drain, divider top, MOS capacitor and the pin, about 300 um of wide metal
Cwo  VOUT GND 30f
* PGS: divider tap out to pg_comp
Cwp  PGS  GND 5f
* VREF, IB and RDY come in from bgr and en_buf: their wire loads are in stavreg.spice, once
.ends ldo_open

* Closed regulator: FBD and FBE on one net FB.
.subckt ldo VIN GND RDY IB VREF VOUT PGS
XL VIN GND RDY IB VREF VOUT PGS FB FB ldo_open
.ends ldo
