# stavreg: 0.5 V reference and 0.9 V capless LDO, SKY130

## 1. Description

stavreg is an always-on reference and regulator for the wake domain of a power-management chip,
on SKY130 (sky130A). From 1.5-1.95 V it gives a 0.5 V reference inside and 0.9 V at 0-1 uA on
VOUT, with 100 pF of MOS capacitance on chip and no external capacitor needed; it draws about
197 nA enabled (the 18 MOhm divider's 50 nA included) and about 1 nA off, over 0-70 C. An enable
pin powers it down; a power-good output goes high once the output has settled.

The reference is a nanoamp current-mode (Banba) bandgap: about 10 nA a branch, set by
multi-megohm res_xhigh_po resistors (9.7, 49.5 and 124 MOhm) around a 1:8 pnp_05v5 pair, its loop
closed by a self-biased NMOS-input amplifier, started by a kick device that a core-current
detector releases. The regulator is a single-stage NMOS-input error amplifier driving a PMOS pass
device, compensated by 14.9 pF of cap_mim_m3_1 returned to the source of its output cascode.
There is no synthesised logic: EN, RDY and PG gating are static CMOS at transistor level.

Every figure in section 5 is from the whole circuit at transistor level, unless the line says
model. The run named there is "run 503b1ea": `bash .ci/run` on a clean clone of commit 503b1ea,
2026-12-23, with the bandgap's three cells (bgr_core, bgr_amp, bgr_startup) from their extracted
layouts and the other blocks from their schematics; it passed 64 of 66 spec items (the two open
ones are project rows listed in signoff/pending). Since then every cell is drawn; the README
gives each row's figure on the schematics and on all ten extracted cells (run fe48beb), where
every locked row is met. Section 5 has not been rewritten from that run. The curves of section 6
name their run.

## 2. Block diagram

```
 EN ->[en_buf]-- ENI, EN_B --------------------------------+
        |  RDY = ENI and REF_OK and UV_OK                   |
        |  [uvlo] UV_OK: VIN above about 1.40 V rising, 1.33 V falling, held 1.3 ms after REF_OK
        v                                                   v
   +--------------------------- bgr -------------------------------+
   | bgr_startup: kick from VG into VA until the core current is    |
   |   seen; REF_OK 0.3 ms later                                    |
   | bgr_core: P1-P7 lvt, degenerated; Q1:Q2 = 1:8; R1, R2, R3      |---> VREF 0.5 V
   | bgr_amp:  VA, VB -> VG, tail from the core                     |---> IB_EA, IB_PG 10 nA
   +----------------------------------------------------------------+
   ldo: [ldo_ea] REF = VREF (through RF once RDY is high), FB; tail on ENI; cascode CX;
        current limit; CX catch on RDY
          -- GATE --> [ldo_pass] PMOS 200/0.5, Cc 14.9 pF CX to VOUT, CG 2 pF, clamp on RDY --> VOUT
        VOUT -> [cout_mos] 100 pF, [ldo_div] 18 MOhm: FB, PGS; CFF VOUT to FB
   [pg_comp] PGS against VREF, hysteresis; and RDY; and 1 ms after RDY --> PG
```

## 3. Pins

The five pins are:

| pin | dir | level | function |
|---|---|---|---|
| VIN | supply | 1.5-1.95 V | the only supply |
| GND | supply | 0 V | ground and substrate |
| EN | in | CMOS at VIN | high: on; no internal pull, never left floating |
| VOUT | out | 0.9 V | 0-1 uA; 100 pF inside; 0-100 pF more outside |
| PG | out | CMOS at VIN | high 1 ms after RDY while VOUT is above about 0.851 V rising / 0.722 V falling (tt); low while EN is low or VIN is below the lock-out |

## 4. Operating conditions

Absolute maximum ratings are not characterised: every device is a 1.8 V device of the kit
(pfet_01v8, nfet_01v8 and their lvt/hvt forms, pnp_05v5, res_xhigh_po, cap_mim_m3_1), and no run
here goes beyond the recommended range below. The recommended conditions, which the sign-off
corners bound, are:

| condition | min | typ | max |
|---|---|---|---|
| VIN | 1.5 V | 1.8 V | 1.95 V |
| load on VOUT | 0 | | 1 uA |
| capacitance on VOUT outside | 0 | | 100 pF |
| temperature | 0 C | 27 C | 70 C |
| EN edge | | 10 ns (benches) | |

The sign-off corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, resistors and capacitors
high) and ff_hot (ff, 1.95 V, 70 C, low).

## 5. Electrical characteristics

The table gives, for each figure, the value at tt and the least and greatest over the corners and
the conditions that its row names (run 503b1ea, extracted bandgap, the rest schematic; the model
bench's lines are from the same run, and the wake-up line on the model is from the model);
mismatch figures are mean -/+ 3 sigma of 30 samples.

| figure | condition | min | typ (tt) | max | limit |
|---|---|---|---|---|---|
| VOUT | 1 uA, 10 ms after EN, PG high | 0.8960 V (ff_hot) | 0.9014 V | 0.9047 V (ss_cold) | 0.873-0.927 V |
| VOUT error from 0.9 V | VIN 1.5/1.95 V, 0/70 C, 0 and 1 uA | 0.085 % | 0.085-0.372 % | 0.707 % (ss_cold) | 3 % |
| VOUT, mismatch | tt, 0 and 1 uA, 30 samples, 3 sigma | 0.8736 V | | 0.9324 V | 0.8505-0.9495 V |
| VREF | after start-up, EN tied to VIN | 0.4967 V (ff_hot) | 0.4989 V | 0.5004 V (ss_cold) | 0.45-0.55 V |
| VREF sigma, mismatch | bandgap alone, 30 samples (bench bgr_mm) | | 5.05 mV | | 4.4 mV (stretch budget) |
| VREF spread, 0-70 C | kit resistor TC restored, 20 samples a corner | 0.108 mV | | 1.351 mV (ss_cold) | 4 mV (stretch 1.5 mV) |
| wake-up: EN to VOUT within 1 % with PG high | 200 pF, 0 and 1 uA | 2.518 ms (ff_hot) | 2.609-2.669 ms | 2.669 ms (tt, no load) | 10 ms (stretch 3 ms) |
| wake-up on the model | no load, 200 pF (bench model; model) | 2.512 ms (ff_hot) | 2.665 ms | 2.848 ms (ss_cold) | within 15 % of the transistors: 0.15-8.5 % |
| enabled input current | tt, 1.8 V, 27 C, no load, divider included | | 196.8 nA | | 400 nA (project budget 200 nA) |
| shutdown input current | ff_hot, 12 ms after EN falls | | | 1.43 nA | 10 nA |
| VOUT while off | ff_hot, 12 ms after EN falls | | | 8.6 mV | 50 mV (project row) |
| regulator phase margin | 0/1 uA, 100/200 pF | 79.9 deg (ff_hot, no load, 200 pF) | 82.5-90.9 deg | 91.4 deg | 50 deg |
| rejection of VIN at DC | 0 and 1 uA | 58.8 dB (ss_cold) | 62.6-62.8 dB | 62.8 dB | 35 dB |
| bandgap loop phase margin | | 81.0 deg (tt) | 81.0 deg | 81.9 deg (ss_cold) | 45 deg |
| VOUT peak at wake-up / start-up | 200 pF / ramps of 1 us and 10 ms | | 0.908 / 0.908 V | 0.909 V (ss_cold) / 0.908 V (tt) | 0.927 V (project rows) |
| line steps | VIN 1.5 <-> 1.95 V in 10 us, 0/1 uA, 100/200 pF | 0.889 V (ff_hot) | 0.894-0.913 V | 0.920 V (ss_cold) | 0.81-0.99 V |
| load step | 0 -> 1 uA and back, 100 ns edges, 100/200 pF | 0.837 V (ff_hot, 100 pF) | 0.843-0.972 V | 0.987 V (ss_cold, 100 pF) | 0.855-0.945 V (project rows, open) |
| short, 1 ohm for 2 ms | current from VIN; PG bad after | 6.76 uA | 6.76 uA; 44.2 us | 6.88 uA; 47.5 us (ss_cold) | 50 uA; 50 us |
| lowest VIN holding VOUT within 3 % | VIN falling at 40 mV/ms, 1 uA | 1.327 V | 1.327 V | 1.329 V | 1.5 V |
| lock-out (uvlo) | VIN rising / falling, 50 mV/ms (runs of 4fbca65) | | 1.404 / 1.326 V; RDY at 1.449 V | | |
| PG rising point | VOUT forced at 0.1 V/ms | 0.847 V (ff_hot) | 0.851 V | 0.854 V | 0.81 V min |
| PG falling point | same | 0.704 V | 0.722 V | 0.733 V (ss_cold) | 0.765 V max |
| PG points, mismatch | 30 samples a corner, 3 sigma | rise 0.8153 V (ff_hot) | rise 0.8193 V, fall 0.7539 V | fall 0.7648 V (ss_cold) | rise >= 0.81 V, fall <= 0.765 V |
| PG delay after RDY | block run of the model bench | 0.916 ms (ss_cold) | 0.994 ms | 0.994 ms | outlasts VREF's and VOUT's settling: margin 0.160-0.58 ms |

No output noise figure is given: res_xhigh_po makes no thermal noise in ngspice (a 737 kOhm body
gives 1.9 nV/rtHz against 4kTR's 110.6 nV/rtHz), so .noise alone leaves those sources out. One
estimate with the resistors' thermal noise added (failures note 53) passed its known-answer check
but gave less output noise at 10 Hz with the added sources than without, so it is not used.

## 6. Typical curves

The curves are made by `make plots` (the transistor benches at tt and vin_min at every corner,
run on the circuit of commit 50d9925, with D2's second attempt, extracted bandgap, schematic
regulator) and `make records` (the model's fine temperature sweep, made before the repairs of
the last review and not made again), through docs/plots/plots.gp. Each title names its bench.

![VOUT against VIN](plots/vout_vin.png)
![wake-up at tt](plots/wakeup_tt.png)
![start-up on a 10 ms VIN ramp at tt](plots/startup_tt.png)
![line steps at tt](plots/line_step_tt.png)
![load steps at tt](plots/load_step_tt.png)
![rejection against frequency at tt](plots/psrr_tt.png)
![the PG sequence at tt](plots/pg_seq_tt.png)
![VREF over temperature, 20 mismatch samples at tt](plots/vref_temp_tt.png)
![VREF over temperature in 1 C steps, model and transistors](plots/vref_temp_fine.png)
![wake-up, model against transistors](plots/model_wakeup_tt.png)

VOUT against load is not swept as a curve: the regulation bench reads it at 0 and 1 uA (the error
row above), and the load-step curve shows the 0 -> 1 uA step and its release.

## 7. Layouts

All ten cells are drawn, each by one Magic Tcl script in layout/ (`make layout`, into
build/layout; pictures by `make layout-png`). Each has its own configuration in signoff/ (kind
analog: zero DRC errors in KLayout's and Magic's rules, an LVS match, and one row on the block
alone), and the whole circuit's rows run on their extracted netlists (capacitance only). The
areas, the matching and the block rows are in the README (run fe48beb) and in docs/review.md
("The rest of the IP drawn"); 357,508 um2 in all.

| cell | area (signoff's CELL.area_um2) | matching | block row |
|---|---|---|---|
| bgr_core | 112,916 um2 (about 680 x 166 um) | 3x3 common-centroid pnp array, Q1 in the centre, inside a ring of 16 dummy units and one guard ring; 101 bars of 0.35 x 658 um, RS1-RS7 interleaved on one centroid, R1, R3, R2A, R2B on one centroid; mirror P1-P7 as fourteen 4/20 units in one common-centroid row, every source on the left, in one n-well with a VIN ring | core_vref_balanced |
| bgr_amp | 25,165 um2 | pair ABBA in 8/16 fingers between dummies; load M3, M4 between dummies; tail mirror between dummies; RL1/RL2 as 8 x 536 um segments interleaved ABBA with dummy ends | amp_gain >= 40 dB |
| bgr_startup | 37,516 um2 | RD, RDL and RK as serpentines with dummy strips; its own rings | kick_released <= 20 pA |
| ldo_ea | 57,769 um2 | pair as eight 20/6 units a side, ABBA four times between dummies; load D ABBA D; tail copies between dummies; RL1 RS1 RS2 RL2 as whole 500 um strips mirrored between dummies; RF as 35 strips of 500 um in its own ring | ea_gain >= 40 dB |
| ldo_pass | 14,082 um2 | ten 20/0.5 fingers in an n-well ring; Cc as nine and CG as two MIM units | pass_drive >= 2.1 uA |
| ldo_div | 5,897 um2 | 78 equal units with dummy ends, taps at 43 and 46 units | div_ratio <= 0.2 % |
| cout_mos | 17,070 um2 | four rows of eight 21/20 fingers, a tie under each row | cout_cap 90-110 pF |
| pg_comp | 17,337 um2 | pair D ABBA D, loads mirrored about the middle, slow nodes on short tracks | pg_rise_offset -3 to 14.9 mV |
| uvlo | 68,903 um2 | pair D ABBA D, load D BA D, divider as 37 bars of 500 um with dummy ends | uvlo_rise_vin 1.35-1.5 V |
| en_buf | 853 um2 | none needed | en_threshold 0.3-0.7 of VIN |

![bgr_core](plots/bgr_core.png)
![bgr_amp](plots/bgr_amp.png)
![bgr_startup](plots/bgr_startup.png)
![ldo_ea](plots/ldo_ea.png)
![ldo_pass](plots/ldo_pass.png)
![ldo_div](plots/ldo_div.png)
![cout_mos](plots/cout_mos.png)
![pg_comp](plots/pg_comp.png)
![uvlo](plots/uvlo.png)
![en_buf](plots/en_buf.png)

## 8. Model

model/stavreg.va is a behavioural model of the whole IP (ports VIN, GND, EN, VOUT, PG), compiled
by OpenVAF into build/model/stavreg.osdi (`make model`). It is continuous-time: each delay is an
RC state that crosses 1 - 1/e at its time constant and resets fast, and each switch is a tanh
step. Its equations:

| part | equation |
|---|---|
| reference | VREF(T) = v0 + a1 (T - t0) + a2 (T - t0)^2; tau_ref dVREF/dt = core x VREF(T) - VREF, the core on once its state (t_start) crosses |
| REF_OK, RDY | RDY once its state (t_refok, EN to RDY with the lock-out's timer) crosses; RDY = EN and REF_OK and UV_OK |
| ldo_ea | I(GATE) = RDY x Imax tanh(gm (VREF + vos - beta VOUT) / Imax), Imax = isink or isrc by sign |
| compensation | Cc's current from VOUT into GATE through the cascode: I = cc dVOUT/dt at both ends; cg from GATE to VIN; GATE clamped to VIN while RDY is low |
| pass device | I = (1/(1/(ip1 exp((VSG - vsg1)/(np VT))) + 1/imax)) (1 - exp(-VSD/VT)) |
| divider, cout_mos | VOUT/rdiv; cout dVOUT/dt |
| PG | comparator on VOUT against vpg_r (rising) and vpg_f (falling), scaled by VREF/VREF(T); AND RDY; AND its delay state (t_pg) |
| input current | EN x iq_on + (1 - EN) x i_off, besides the pass device's current |

The command bench `model` (benches/model.tcl) takes every parameter at each corner from block
runs through the sign-off tool's header and netlists, writes the card, then runs benches/wakeup.sp
on transistors and on the model and prints wakeup_err_pct. No number is typed in:

| parameters | block run | how taken |
|---|---|---|
| v0, t_start, tau_ref, t_refok, t_pg | en_buf, bgr, uvlo, pg_comp, ldo_div, and ldo_ea on VREF; EN at 100 us; VOUT forced at 0.9 V through 1 kOhm | VREF's mean at 2.5-2.9 ms; tau_ref from VREF's 50 % and 90 % crossings; RDY's rise after EN, PG's after RDY |
| beta, rdiv | the same run | FB/VOUT and VOUT over the divider's current, at 2.5-2.9 ms |
| vpg_r, vpg_f | the same run, VOUT forced 0.9 -> 0.6 -> 0.9 V | VOUT at PG's fall and rise |
| a1, a2 | the bandgap alone at 0, 35 and 70 C, res_xhigh_po's TC restored | the quadratic through the three points, about the corner's temperature |
| gm, vos, isink, isrc | ldo_ea: FB from ldo_div on a ramp of REF -/+ 0.4 V over 3 ms and back, REF through VREF's source impedance (49.5 MOhm, 1.8 pF), ldo_pass on GATE and CX, GATE held by an ammeter | FB - REF at the pins where the output current crosses zero, and the slope there, each averaged over the ramp up and down; the currents at the ramp's ends |
| vsg1, np, imax | ldo_pass, gate ramped from VIN to 0 V | VSG at 1 uA, slope from 0.1 to 1 uA, the current at the end |
| cc, cg, cout | ldo_pass and cout_mos on 1 V/ms ramps | current over slope |
| iq_on, i_off | the runs above | supply currents, IB counted once; off: 2-2.5 ms after EN falls, IB and RDY off |

The smoothing constants (step width 20 mV, delay reset 2 us, comparator 5 us, GATE clamp 0.1 mS,
PG driver 10 kOhm) are numerical and not fitted.

Agreement (run 503b1ea, row model_wakeup, at most 15 %): wake-up on the model against the
transistors 2.665 against 2.669 ms at tt (0.15 %), 2.848 against 2.624 ms at ss_cold (8.5 %),
2.512 against 2.518 ms at ff_hot (0.24 %). The model's RDY includes UV_OK (its t_refok is the
time from EN to RDY, 1.58-1.70 ms), and its step is set in time, not in volts (failures note 68).
The regulator block run raises ldo_ea's RDY at 0.6 ms, once REF has settled, because M1's gate
sees REF only through RF once RDY is high (failures note 75). The row pg_delay_margin (R7) holds
the figure that the bench prints from its block run, in which ldo_ea loads VREF: PG's delay after
RDY less the later of VREF's settling to 99 % and VOUT's entry within 1 % after RDY, 0.51, 0.160
and 0.58 ms at tt, ss_cold and ff_hot; the planted fault pg_delay_cap (MCAP built 5 x 5 um instead
of 15 x 15 um) drives it below zero (-0.60 ms at ss_cold and -0.22 ms at ff_hot in the runs of
f17be44) and is caught in run 503b1ea.

Two records run on the model, with short stretches on transistors beside them (`make records`,
docs/records.md, which names its commit; they were made before the repairs of the last review
and have not been made again): EN at 1 % duty (5 ms in every 500 ms) over 100 periods,
and VREF and VOUT from 0 to 70 C in 1 C steps at each corner. In the duty record the model's mean
input current is within 4 % of one transistor period at every corner (2.98 against 3.11 nA at
tt), its largest wake-ups within 0.07 ms, VOUT within 0.8 mV, and PG had no fault in 101 windows. In the
temperature record the model's VREF follows the transistors' within 1.1 mV and its spread within
0.01 mV; its VOUT is within 0.24 mV of the transistors' at tt, 1.0-1.4 mV above at ss_cold and
2.9-3.2 mV below at ff_hot, where its VREF, taken at 70 C from a run without the resistor's
temperature coefficient, sits 1.1 mV low.

## 9. Blocks and sizes

The reasons for each size are written beside the devices in the schematics; the main ones:

- **bgr_core.** Mirror P1-P7, pfet_01v8_lvt, each two separate 4/20 units, each degenerated by
  four 658 um units of res_xhigh_po, 19.4 MOhm (I*Rs about 0.19 V). Q1 one
  pnp_05v5_W3p40L3p40, Q2 eight separate units. Every resistor is built of the same unit, 0.35 x
  658 um (4.85 MOhm): R1 two units in series (9.7 MOhm), R3 ten plus five in parallel (R3/R1 =
  5.1), R2A and R2B 25 units plus two in parallel (R2/R1 = 12.75). About 10 nA a branch. CVG 5 pF
  (four 25 x 25 um MIM) on VG sets the bandgap loop's dominant pole; CREF 1.8 pF on VREF. PEN
  pulls VG to VIN on ENI low.
- **bgr_amp.** nfet_01v8_lvt pair 16/16, each side two 8/16 fingers; pfet_01v8_lvt load 4/20 (one P1 unit)
  degenerated by eight 536 um segments (31.6 MOhm) at P1's current density, tail 1:1 from IB_AMP
  (the core's copy P6), each side two fingers.
- **bgr_startup.** Detector: P7's 10 nA into RD (105 MOhm, a 48-strip serpentine); N1 (standard Vt) against a 40 um hvt
  pull-up, CX from VIN for low VIN. Kick NK 0.42/8 through RK (10 MOhm) from VG into VA.
  REF_OK 0.3 ms after the current is seen (RDL 50 MOhm into CDL 7 pF), and only with ENI high.
- **ldo_ea.** nfet_01v8_lvt pair 160/6 degenerated by 3.7 MOhm a side (Gm 0.15-0.18 uS), lvt
  mirror 16/4 degenerated by 3.7 MOhm, tail four 2/4 units from IB (about 40 nA) switched by ENI.
  Output cascode MC1 (lvt 4/2, matched MC2 on the mirror side) biased by a second IB diode MB2;
  Cc returns to its source CX (cascode compensation), so GATE follows VIN on line steps both
  ways. Current limit: MSN (1/1000 of the pass) against a 10 nA unit; the excess lifts GATE
  through MYD/MY and MPD/MPU: 6.7-6.8 uA into a 1 ohm short. CX catch: a copy of MC1 at 2 nA
  sets the level R at which MC1 is nearly cut off; a 10 nA pair on CX and R and mirrors x5 and x40
  sink up to 1 uA from CX above R, so the charge that Cc brings when VOUT rises fast (a released
  short, a start from 0 V) no longer cuts MC1 off and leaves GATE undriven. The catch's 10 nA
  tail is on while RDY is low and for about 1 ms after RDY rises or the current limit acts (hold
  node H on a 10 x 10 um MOS capacitor), and off in regulation, where the catch draws about 2 nA.
  The tail switch MS is driven by ENI, not RDY, so that the pair takes its gate charge while VREF
  is still rising; RDY keeps the GATE clamp and the catch. M1's gate sees REF through RF, 130 MOhm
  of res_xhigh_po (17.5 mm, 0.35 um wide), with a small NMOS switch across it while RDY is low:
  at start-up M1's gate follows VREF, and once the loop closes the gate charge that M1 gives up
  as FB reaches REF stays on M1's own gate and leaks back slowly through RF, in place of lifting
  VREF.
- **ldo_pass.** pfet_01v8 200/0.5 as ten 20/0.5 fingers (leaks 77 pA at ff_hot, 1 uA at V_SG
  0.84 V at ss_cold); Cc 14.9 pF (nine 28.6 um MIM units, the kit's cell stops at 30 um) from CX
  to VOUT, no Rz; CG 2 pF (two 22.57 um MIM units) from GATE to VIN (damps the cascode's local
  loop); clamp pfet 1/0.5 from VIN to GATE on RDY low.
- **ldo_div.** 18 MOhm of res_xhigh_po in 78 equal units of 0.35 x 31.3 um, FB 43 and PGS 46
  units from GND: FB/VOUT = 0.5513, PGS/VOUT = 0.5898 (PG rises near 0.850 V at tt, so that its
  rising point less 3 sigma stays above 0.81 V at every corner). CFF, 2.9 pF (four 19 um MIM
  units) from VOUT to FB, lets FB follow VOUT on a released short (FB holds about 1.6 pF, nearly all ldo_ea's M2 gate).
- **cout_mos.** Four nfet_01v8 168/20 (nf 8, 21 um fingers: a substrate tie within reach of
  every finger), 100 pF at 0.9 V.
- **en_buf.** Static CMOS, L >= 0.5 um (leakage), REF_OK inputs 4 um long (crossing current);
  RDY = ENI and REF_OK and UV_OK (NAND3).
- **uvlo.** 137 MOhm res_xhigh_po divider (13 nA) against VREF, the comparator reading good at
  VIN = 0.5 V x 36/13 (about 1.40 V) and under-voltage at 0.5 V x 37/14 (about 1.33 V; one unit
  shorted while under-voltage). UV_OK rises only once REF_OK, a coarse VIN detector (two
  source-gate drops against a small copy of IB, 0.67-1.20 V over the corners) and TAP > VREF
  have held together for about 1.3 ms (a copy of IB discharging a 3 pF MOS capacitor into a
  Schmitt trigger), so RDY never rises on a reference that is still starting; the comparator pulls
  UV_OK down at once. The tail, the coarse detector's load and the timer are copies of IB_PG taken
  from pg_comp's bias diode, so uvlo has no bias branch of its own (15.4 nA at tt); off with ENI.
- **pg_comp.** lvt pair 4/4, two 2/4 units a side, biased from IB; hysteresis added at the output node by one ratio
  (k = 7, five MPOH units at L 5.7 against 8, so that the extra gates do not slow PG's fall); delay: 2.5 nA into a 2.1 pF MOS capacitor (MCAP, 15 x 15 um) and a Schmitt trigger
  (about 1 ms at tt); PG = NAND3(comparator, RDY, delay) and a push-pull stage; CPGB holds the
  output off on fast VIN ramps.

Mismatch, per device, with the kit's coefficients: sigma(Vth) = A / sqrt(W L) with A = 5.46 mV um
(nfet_01v8_lvt) and 5.86 mV um (pfet), as the design review gives them; res_xhigh_po sigma(R)/R =
4.64 % / sqrt(W L) (the kit's model card). The pairs that set the offsets are:

| devices | W/L (um) | area (um2) | sigma(Vth) each | sigma of the pair difference |
|---|---|---|---|---|
| bgr_amp M1/M2 (nfet_01v8_lvt) | 16/16 | 256 | 0.34 mV | 0.48 mV |
| bgr_amp M3/M4 (pfet_01v8_lvt, degenerated 0.16 V) | 4/20 | 80 | 0.66 mV | 0.93 mV |
| bgr_core P1-P7 (pfet_01v8_lvt, degenerated 0.16 V) | 2 x 4/20 | 160 | 0.46 mV | 0.66 mV |
| ldo_ea M1/M2 (nfet_01v8_lvt) | 160/6 | 960 | 0.18 mV | 0.25 mV |
| ldo_ea MP1/MP2 (pfet_01v8_lvt, degenerated) | 16/4 | 64 | 0.73 mV | 1.04 mV |
| pg_comp input pair (nfet_01v8_lvt) | 2 x 2/4 | 16 | 1.37 mV | 1.93 mV |

The resistors' share is small at these lengths:

| resistor (W 0.35 um) | length (um) | sigma(R)/R |
|---|---|---|
| R1 (two units) | 1316 | 0.22 % |
| R2A, R2B (25 units in series, two in parallel) | about 16780 | 0.06 % |
| R3 (ten units in series, five in parallel) | about 6712 | 0.10 % |
| mirror degeneration RS1-RS7 (four units in series each) | 2632 | 0.15 % |

The pnp pair is in neither table: the kit's pnp_05v5_W3p40L3p40 carries only a small random
saturation-current mismatch (sigma of IS about 0.2 %; two devices at 10 nA differ by 0.07-0.11 mV
of V_EB over three seeds), so the mismatch runs barely see Q1 and Q2, and nothing in simulation
covers a gradient across the array or an emitter-area error. In silicon the 1:8 ratio is held by
the layout: nine identical fixed-layout devices in a 3x3 common-centroid array with Q1 in the
centre, inside a ring of sixteen dummy units so that no Q2 unit sits on the array's edge, one guard ring around the array, and equal current density per unit. A 1 % ratio error
would move V_T ln 8 by 0.26 mV, which R3/R1 scales to about 1.3 mV at VREF.

## 10. Changes from the 65 nm original and why

The original is the regulator of "A Sub-Microwatt Implantable Alcohol and pH Biosensor" (sections
3.2 Bandgap and 3.3 Voltage Regulator). Each change and its reason:

| original | here | why |
|---|---|---|
| 1.2 V unregulated input | 1.5-1.95 V | SKY130's 1.8 V devices have higher thresholds (pfet about 1 V): the core needs V_SG + I Rs + V_EB under 1.4 V at 0 C |
| plain PMOS mirror | pfet_01v8_lvt, degenerated by res_xhigh_po | headroom at 1.5 V, 0 C (design review R2); mismatch of a weak-inversion mirror (R3) |
| 5 nA unit current, 12.66 and 118 MOhm | about 10 nA a branch; R1 9.7, R2 124, R3 49.5 MOhm | the bias copies feed three more blocks; R2/R1 set for a flat VREF with the kit's resistor TC restored (R6) |
| amplifier biased from the PMOS diode gate | tail copied from the core current; load at P1's density | a VIN - Vtp - Vtn bias varies a hundred-fold over the corners (R4) |
| one NMOS start-up device released by its source voltage | kick through 10 MOhm released by a core-current detector; REF_OK 0.3 ms later; RDY about 1.3 ms after REF_OK (uvlo's timer) | one device can't be both on at ss_cold and off at ff_hot (R1); the regulator must not start on an overshooting reference: RDY comes 1.58-1.70 ms after EN, VREF is within 1 % of its value 0.46-1.25 ms after EN (the model bench's block runs at the three corners, run 503b1ea, extracted bandgap) |
| no enable | en_buf, RDY, GATE clamp, VG pull-up on ENI | power-down pin, 10 nA off, no overshoot while VIN ramps (R8, R9) |
| single-stage amplifier, Cc 30 pF | degenerated pair (Gm <= 0.19 uS), Cc 14.9 pF returned to a cascode source | 50 degrees at no load with 200 pF (R5); GATE follows VIN on line steps (review of the first circuit, C1; failures notes 16-18) |
| - | lvt mirror in ldo_ea | the regulator must hold VOUT under 0.927 V while VIN ramps (failures note 7) |
| - | current limit, undervoltage lock-out | a 1 ohm short draws microamps, brown-outs recover through the soft start (C2; failures notes 19, 20) |
| - | CX catch in ldo_ea | Cc (returned to the cascode source) is left with the wrong charge by a short or a start from 0 V; without the catch the cascode cut off and VOUT relaxed 1.17 -> 0.07 V after a short's release at sf and dipped 0.67 -> 0.37 V during wake-up at tt (failures notes 42-47) |
| 9 + 11.3 MOhm divider | 18 MOhm, 50 nA standing, PGS tap, FB tap centred | the specification's standing current; power-good |
| 210 pF MOS output capacitor | 100 pF on chip, 0-100 pF outside | the specification |
| no power-good | pg_comp with hysteresis, RDY and a 1 ms delay | the specification; R7 |

## 11. Limitations

- When RDY rises, VREF moves by 1.6-2.9 mV as ldo_ea's loop closes (uvlo_hold, run 503b1ea;
  project row 5 mV): M1's gate charge now stays behind RF. PG is low then (its 1 ms delay).
- A 1 uA load step with 100 ns edges takes VOUT to 0.837-0.855 V and, on its release, to
  0.940-0.987 V (load_step, run 503b1ea; project rows 0.855-0.945 V, open after three attempts,
  failures notes 58 and 59). PG stays high (its falling point is about 0.72 V).
- PG's fall after a hard short takes 38-48 us at the sign-off corners (limit 50 us) and 50.2 us
  at ff, 1.95 V, 0 C, res and cap high with 100 pF in all (make crossings at 844763f): pg_comp's
  5 nA comparator against the k = 7 hysteresis current.
- As the regulator starts after RDY, VOUT rings by a few tens of millivolts for about 0.3 ms on
  its way up (the wake-up curve at tt); PG is low then and rises 2.6 ms after EN.
- The wake-up includes the lock-out's 1.3 ms timer after REF_OK, so it takes 2.5-2.7 ms at the
  sign-off corners (run 503b1ea) and 3.3 ms at ff, 1.95 V, 0 C, res and cap high (wakeup at that
  crossing, by hand at 503b1ea), where the circuit before the last review took 1.0-1.5 ms.
- The loop benches take their operating point from a power-up transient. At 7790e5d two of them
  took false operating points of the kit's res_xhigh_po at two crossings; on the circuit of
  844763f every crossing is live with the same power-up, and each bench prints a failing value if
  such a point comes back.
- The bgr_mm stretch row on VREF's sigma (5.05 mV against 4.4 mV, 30 samples) is missed; the
  mirror's ratios now meet their 0.45 % budget (0.353 % and 0.440 %). The rows are printed and
  gate nothing.
- ngspice facts that shape the benches: res_xhigh_po has no temperature coefficient in ngspice
  (vref_temp, the model bench's temperature run and the temperature record restore it). Since
  ngspice keeps the 27 C value at every temperature, where silicon's resistance is about 6 %
  higher at 0 C and 11 % lower at 70 C, the other benches' bias currents run about 6 % high at
  0 C and 11 % low at 70 C against silicon. It also admits false operating points, so transient
  benches start from a discharged power-up and AC benches take their operating point from the end
  of a power-up transient (optran) and check it.
- No output noise figure (section 5).
- The model is fitted at the three sign-off corners only; it holds no mismatch, no line or load
  transient beyond its large-signal loop, and its VOUT over temperature follows VREF through
  ldo_ea's offset at the corner's temperature.
