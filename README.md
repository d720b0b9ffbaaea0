# stavreg

stavreg is an always-on 0.5 V reference and capless 0.9 V LDO for the wake domain of a
power-management chip, on SKY130 (sky130A). It takes 1.5-1.95 V, gives 0.9 V at 0-1 uA with
100 pF on chip, works over 0-70 C, draws under 400 nA enabled and under 10 nA off, and has an
enable pin and a power-good output. Its reference is a nanoamp current-mode (Banba) bandgap whose
branches are set by multi-megohm res_xhigh_po resistors. The architecture is carried over from the
65 nm regulator of "A Sub-Microwatt Implantable Alcohol and pH Biosensor" (sections 3.2 and 3.3);
docs/datasheet.md lists each change and why.

Every block is at transistor level. The bandgap's three cells (bgr_core, bgr_amp, bgr_startup)
are drawn in Magic and every row runs on their extracted netlists; the regulator, the enable
logic, the lock-out and power-good stay schematics. A Verilog-A model of the whole IP
(model/stavreg.va, compiled by OpenVAF) takes its parameters from block runs at each corner and
carries the records too long for transistors. stavreg has no synthesised logic: EN, RDY and PG
gating are static CMOS at transistor level, so there is no logic bench, Liberty or OpenROAD flow.

## Block diagram

```
          VIN (1.5-1.95 V)
           |
 EN ->[en_buf]-- ENI, EN_B ----------------------+
           |   RDY = ENI and REF_OK and UV_OK     |
           |   uvlo: UV_OK while VIN > about 1.40 V (rising) / 1.33 V (falling), 1 ms after REF_OK
           |                                      v
           |        +------------------ bgr ---------------------------+
           |        | bgr_startup: kick NK (through RK) from VG into VA |
           |        |   until the core current is seen; REF_OK 0.3 ms later
           |        | bgr_core: P1-P7 lvt, degenerated; Q1:Q2 = 1:8;    |---> VREF 0.5 V
           |        |   R1, R2A/B, R3 (res_xhigh_po, 10-124 MOhm)       |---> IB_EA, IB_PG (10 nA)
           |        | bgr_amp: VA, VB -> VG, tail from the core (IB_AMP)|
           |        +---------------------------------------------------+
           |
           |   ldo: ldo_ea (REF = VREF, FB; tail on ENI; cascoded output CX; current limit; CX catch)
           |          -- GATE --> ldo_pass (PMOS 200/0.5, Cc 15 pF CX to VOUT, CG 2 pF, clamp on RDY) --> VOUT 0.9 V
           |        VOUT -> cout_mos (100 pF), ldo_div (18 MOhm: FB, PGS; CFF to FB)
           |
           |   pg_comp: PGS against VREF, hysteresis, and RDY, and 1 ms after RDY --> PG
          GND
```

Leaf cells are xschem schematics in `cells/` (en_buf, uvlo, bgr_core, bgr_amp, bgr_startup, ldo_ea,
ldo_pass, ldo_div, cout_mos, pg_comp); the levels above are hand-written SPICE in `spice/`
(bgr.spice, ldo.spice, stavreg.spice). bgr_core, bgr_amp and bgr_startup have layouts, one
Magic Tcl script each in `layout/`. The schematics were first laid out (devices with a label
on each pin, no drawn wires) by scratch scripts that are not part of the project; they are the
sources now and are edited as xschem files.

## Results

The figures below come from these runs:
- run 4ee8dbc: `signoff run signoff/stavreg.toml -j 8`, whole, on a clean clone of commit 4ee8dbc
  (8 cores): spec check 55 of 55 items passed in 997 s. bgr_core, bgr_amp and bgr_startup from
  their **extracted layouts** (capacitance only), every other block from its **schematic**; the
  row model_wakeup compares the **model** with those transistors. Every transistor figure equals
  that of the whole run at 5af83d7 (before the house-style pass, which changed comments only);
- the column "all schematic": `signoff sim signoff/stavreg.toml function regulation wakeup iq
  ldo_loop vref_temp psrr bgr_loop startup --schematic -j 8` at commit 5af83d7, every block from
  its **schematic** (the circuits have not changed since).

Only model_wakeup compares with the model; pg_delay_margin is a figure that the model bench takes
from its transistor block runs. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, res and cap
high), ff_hot (ff, 1.95 V, 70 C, res and cap low). The clean-clone CI run of the final commit
is the project's verdict (see "Benches and CI time").

Locked rows, drawn bandgap extracted against all schematic:

| row | limit | extracted bandgap (whole run) | all schematic | state |
|---|---|---|---|---|
| function_tt: VOUT 10 ms after EN, 1 uA, PG high | 0.873-0.927 V | 0.9011 V (tt) | 0.9011 V | met |
| function: the same at every corner | 0.873-0.927 V | 0.8957-0.9045 V (ff_hot low, ss_cold high) | 0.8957-0.9045 V | met |
| vout_accuracy: 1.5/1.95 V, 0/70 C, 0 and 1 uA | <= 3 % | 0.682 % (ss_cold, 0 C, 1.95 V) | 0.681 % | met |
| vout_mismatch_low: 30 samples at tt, mean - 3 sigma | >= 0.8505 V | 0.8755 V | 0.8687 V | met |
| vout_mismatch_high: 30 samples at tt, mean + 3 sigma | <= 0.9495 V | 0.9264 V | 0.9300 V | met |
| wakeup: EN to VOUT within 1 % with PG high, 200 pF | <= 10 ms | 1.529 ms (ss_cold, 1 uA) | 1.523 ms | met |
| wakeup_stretch | <= 3 ms | 1.529 ms | 1.523 ms | met (stretch) |
| iq_enabled: no load, divider included | <= 400 nA | 245.5 nA (tt) | 245.7 nA | met |
| iq_shutdown: after 12 ms off | <= 10 nA | 1.07 nA (ff_hot) | 1.14 nA | met |
| ldo_phase_margin: 0/1 uA, 0/100 pF outside | >= 50 deg | 76.8 deg (ff_hot, no load, 200 pF) | 76.7 deg | met |
| vref_spread: 0-70 C, kit resistor TC restored, 20 samples a corner | <= 4 mV | 1.222 mV (ss_cold) | 1.235 mV | met |
| vref_spread_stretch | <= 1.5 mV | 1.222 mV | 1.235 mV | met (stretch) |
| psrr_dc: 0 and 1 uA | >= 35 dB | 57.1 dB (ss_cold, 1 uA) | 57.0 dB | met |
| bgr_phase_margin | >= 45 deg | 82.2 deg (tt) | 83.4 deg (ff_hot) | met |
| bgr_startup: VREF 5 ms after a 1 us or 10 ms ramp | 0.45-0.55 V | 0.4964 V (ff_hot, 1 us) | 0.4964 V | met |
| model_wakeup: model's wake-up against the transistors', no load, 200 pF | <= 15 % | 5.53 % (tt; ss_cold 2.45 %, ff_hot 2.00 %; model bench on the code of d493651) | | met |

The project's own rows (design review findings), same whole run:

| row | limit | worst (where) | state |
|---|---|---|---|
| pg_vout_at_rise (R7, C3): lowest VOUT at a PG rise; ramps of 1 us, 100 us, 10 ms; re-enables, glitches; 100/200 pF | >= 0.81 V | 0.842 V (ss_cold) | met |
| pg_rises_per_enable / pg_rises_long_enable / pg_low_while_off (R7) | <= 1 / >= 1 / 0 | 1 / 1 / 0 | met |
| pg_ramp_vout_at_rise / pg_ramp_rises / pg_ramp_rises_min (C3): 100 ms ramp | >= 0.81 V / <= 1 / >= 1 | 0.858 V (ss_cold) / 1 / 1 | met |
| pg_dist_vout_at_rise (R7): VIN dip to 1.1 V, load step and pulse, pull-down | >= 0.81 V | 0.852 V (ff_hot) | met |
| pg_hold_load_pulse, pg_hold_load_pulse_hot (second review, case 1) | 0 falls | 0 | met |
| pg_falls_when_low / pg_rises_after_low (second review, case 2) | 0.65-0.765 V / >= 0.81 V | 0.744 V (ss_cold) / 0.852 V (ff_hot) | met |
| vout_max_wakeup / vout_max_startup (R8) | <= 0.927 V | 0.906 V / 0.905 V (ss_cold) | met |
| vout_off (R9): VOUT after 12 ms off, ff_hot | <= 50 mV | 8.4 mV | met |
| bgr_startup_samples (R1): bandgap alone, 20 samples at ss_cold and ff_hot, both ramps | 0.45-0.55 V | 0.4866 V (ff_hot, 1 us, sample 14) | met |
| reenable_vref / _high, reenable_vout / _high (R1): after 10 us and 100 us off | 0.45-0.55 V / 0.873-0.927 V | 0.4964-0.5001 V / 0.8957-0.9045 V | met |
| kick_off (R1): the drop on RK over RK in regulation, an upper bound on the kick's current | <= 20 pA | 1.50 pA (ff_hot, 70 C, 1.95 V) | met |
| kick_vref_shift (R1): VREF with the kick device against an ideal switch in its place, worst of 0-70 C (bench vref_kick) | <= 0.3 mV | 0.048 mV (ss_cold, 1.95 V) | met |
| mirror_headroom, mirror_headroom_startup (R2): lowest V_SD of P1-P7 | >= 100 mV | 251 mV (ss_cold) | met |
| bgr_mm_vref_sigma, bgr_mm_p2p1_sigma, bgr_mm_p3p1_sigma (R3): bandgap alone, 30 samples at tt | 4.4 mV / 0.45 % / 0.45 % | 4.31 mV / 0.49 % / 0.47 % | printed (stretch): the two ratios miss their budget |
| bgr_amp_tail (R4) | 5-20 nA | 8.55 nA (ss_cold) | met |
| line_step_vout_min / _max, line_ramp_error, line_pg_hold (C1) | >= 0.81 V / <= 0.99 V, <= 3 %, 0 | 0.885 V (ff_hot) / 0.922 V (ss_cold), 0.95 %, 0 | met |
| brownout_peak, brownout_pg_bad (C2): dips to 1.4/1.2/1.0/0.8 V | <= 0.99 V, <= 50 us | 0.913 V (tt), 13.5 us (ss_cold, 0.8 V) | met |
| short_current, short_peak, short_pg_bad (C2): 1 ohm for 2 ms | <= 50 uA, <= 0.99 V, <= 50 us | 6.79 uA (ss_cold), 0.956 V (tt), 46.1 us (ss_cold) | met (little margin on PG; the peak is missed at two crossings, see pending) |
| vout_max_powerdown (C5) | <= 0.927 V | 0.906 V (ss_cold) | met |
| pg_threshold_rise / _fall (C5) | >= 0.81 V / <= 0.765 V | 0.839 V (ff_hot) / 0.741 V (ss_cold) | met |
| pg_threshold_rise_mismatch / _fall_mismatch (C5): 30 samples at tt, 3 sigma | >= 0.81 V / <= 0.765 V | 0.8111 V / 0.7597 V | met (1.1 mV and 5.3 mV of margin) |
| vin_min (C5): lowest VIN holding VOUT within 3 %, VIN falling at 40 mV/ms | <= 1.5 V | 1.328 V (ss_cold: the lock-out's falling point) | met |
| pg_delay_margin (R7): PG's delay after RDY less VREF's settling to 99 %, block runs of the model bench (code of d493651) | >= 0 ms | 0.430 ms (ff_hot) | met |

Planted faults, each caught in that run: rdy_polarity (R9: the regulator given RDY_B, caught by
vout_off), start_enable_polarity and start_enable_polarity_ac (R10: the start-up cell enabled by
EN_B, the core never starts; caught by function and psrr_dc), pg_delay_cap (R7: pg_comp's delay
capacitor built 5 x 5 um instead of 15 x 15 um, a figure of the model bench; caught by
pg_delay_margin at -0.39 to -0.23 ms); in signoff/bgr_core.toml,
q2_emitter_open (one Q2 unit's emitter left off VQ2 in the layout script, caught by LVS). The
drawn cells' own configurations each end in SIGNOFF PASS:

From `signoff run signoff/CELL.toml` at commit a65c017 (the three drawn cells have not changed
since; CI runs them again):

| cell | area (CELL.area_um2) | block row | tt / ss_cold / ff_hot |
|---|---|---|---|
| bgr_core | 113,020 um2 | core_vref_balanced, 0.485-0.515 V | 0.5005 / 0.5022 / 0.4983 V |
| bgr_amp | 25,165 um2 | amp_gain >= 40 dB | 44.98 / 44.39 / 44.67 dB |
| bgr_startup | 30,527 um2 | kick_released <= 20 pA | 1.01 / 0.70 / 1.37 pA |

**Only SIGNOFF PASS is signed off.** Run 4ee8dbc ended SIGNOFF PASS (spec 55 of 55 items, faults
4 of 4). signoff/pending still holds the project's own open items, which have no row that the
sign-off tool judges (see "Open items").

## Tools

The project needs, on the machine: `signoff` (the project's sign-off command; its last line is the
verdict, and only SIGNOFF PASS is signed off), ngspice 45, xschem, Magic, netgen and KLayout (the
layouts, their DRC, LVS and extraction), tclsh 8.6 with tcllib (tcltest, csv), GNU make, and the
sky130A kit under PDK_ROOT (default /opt/pdk), OpenVAF (the model); gnuplot only for `make plots`.
`.ci/run` installs make, tcl and tcllib from Debian where they are missing and stops with an error
if ngspice, xschem, Magic, netgen, KLayout, OpenVAF, signoff or the kit is missing.

## Set-up and use

    make              # netlist the cells (xschem -> build/cells) and run the whole circuit at tt:
                      #   the function bench (VOUT 10 ms after EN, 1 uA) and the quiescent current
    make test         # netlists and layouts from source, the Tcl tests, `signoff run` on every
                      #   configuration in signoff/, the pending list; ends "test: N passed, N failed"

`.ci/run` installs what is missing, builds from source and calls `make test`; it passes with an
empty HOME. While designing, one bench at one corner:
`signoff sim signoff/stavreg.toml BENCH --corner tt`. Other targets:

    make layout       # the three Magic scripts -> build/layout/CELL.mag, CELL.gds
    make model        # model/stavreg.va -> build/model/stavreg.osdi (OpenVAF)
    make records      # outside CI: EN at 1 % duty over 100 periods and VREF, VOUT over 0-70 C in
                      #   1 C steps on the model, short runs on transistors beside them
                      #   -> docs/records.md, docs/records_temp*.csv
    make layout-png   # docs/plots/CELL.png from each GDS (KLayout; committed, generated here)
    make plots        # the datasheet's curves (gnuplot)
    make crossings    # outside CI: short benches at the six crossings of the ranges and the
                      #   regulation mismatch run at ss_cold and ff_hot -> build/crossings/table.md
    make r10          # outside CI: every bench at tt on a copy whose core never starts
                      #   (design review R10); every guarded figure must read failing

## Benches and CI time (design review R11)

Median seconds for one run of each bench, read from the run folders' file times of the whole
`signoff run` above (commit 5af83d7, alone on the machine, 8 cores, ngspice 45; signoff's spec
check 1052 s, 138.6 min of simulation in all). Column "before": the same at a65c017, a run that
shared the cores with two other jobs. The time fell from two changes: uvlo's 64 unit resistors
became three long devices (no matching needed; every whole-circuit run about 14 % faster, each
res_xhigh_po being a behavioural element) and pg_thr went from 2 us to 10 us steps (its points
moved by under 0.1 mV at tt). The CX catch added 11 transistors to every whole-circuit run, the
loop benches' power-up went to 10 us steps (docs/failures.md 46), and vref_kick is new.
`.ci/run` on a clean clone of commit 88b86fa (`git clone`, `env -i` with an empty HOME,
CI=true) passed in 20 min 26 s on 8 cores: `test: 157 passed, 0 failed`, signoff's spec check
1050 s (the model bench included), the four faults 135 s, verdict SIGNOFF PASS on stavreg and on
the three drawn cells' configurations. `bash .ci/run` on a clean clone of 7c7d8ef (after the
review of the model bench) passed in 23 min 26 s while other simulations shared the cores: 157
passed, spec check 1198 s, faults 146 s, SIGNOFF PASS on all four. Before: 21 min 55 s (commit
289e6ec, no model bench), 32 min 24 s (commit dd58589).

| bench | what it runs | s a run | s a run, before | runs in CI |
|---|---|---|---|---|
| function | whole circuit, EN at 0.1 ms, 1 uA, 10 ms (10 us steps) | 14 | 51 | 3 |
| regulation | VOUT at 0 and 1 uA, 10 ms (10 us steps) | 15 | 54 | 42 (12 + 30 samples) |
| wakeup | EN edge, 30 ms | 39 | 163 | 6 |
| iq | enabled, then 12 ms off, 22 ms; power-down kick | 44 | 67 | 8 |
| ldo_loop | optran 8 ms (10 us steps), then two AC runs (Tian) | 33 | 83 | 12 |
| psrr | optran 8 ms, then AC | 18 | 60 | 6 |
| bgr_loop | optran 8 ms, then two AC runs | 34 | 90 | 3 |
| bgr_mm | bandgap alone, optran 10 ms | 3 | 6 | 30 samples |
| startup | VIN ramp, 15 ms | 21 | 91 | 6 |
| startup_bgr | bandgap alone, VIN ramp, 15 ms (20 us steps) | 4 | 11 | 80 (20 samples x 2 corners x 2 ramps) |
| reenable | EN off 10 us and 100 us, 24 ms | 55 | 151 | 3 |
| vin_min | VIN falling from the corner's input to 1.0 V, 30 ms | 47 | 104 | 3 |
| pg_seq | ramps of 1 us, 100 us, 10 ms, re-enables, glitches, 77 ms (5 us steps) | 178 | over 600 (timed out) | 6 |
| pg_ramp | 100 ms VIN ramp, 106 ms (5 us steps) | 133 | 525 | 6 |
| pg_dist | VIN dip, load pulse, pull-down, 45 ms | 73 | 271 | 6 |
| line_step | 1.5 <-> 1.95 V steps (10 us) and 2.5 ms ramps, 11 ms (5 us steps) | 20 | 51 | 12 |
| brownout | VIN dips to 1.4/1.2/1.0/0.8 V for 2 ms, 8 ms (5 us steps) | 27 | 56 | 24 |
| short | VOUT to ground through 1 ohm for 2 ms, 8 ms (5 us steps) | 23 | 52 | 6 |
| pg_thr | VOUT forced down and up at 0.1 V/ms, 7.5 ms (10 us steps) | 15 | 49 | 36 (6 + 30 samples) |
| vref_temp | bandgap, 5 temperatures x corrected and plain, 4 ms each from a power-up | 24 | 54 | 60 (20 samples x 3 corners) |
| vref_kick | bandgap, 5 temperatures, corrected, with the kick and with an ideal switch in its place | 22 | | 6 (2 inputs x 3 corners) |
| model | block runs (reference path, regulator blocks with the FB ramp up and down, bandgap at 0/35/70 C), then wake-up on transistors (30 ms) and on the model; read from the CI of 7c7d8ef, cores shared | 80-100 | 72-78 (run 4ee8dbc, one-way ramp) | 3 |
| **total** | | | | **377**, plus the planted faults' reruns |

## Tree

    cells/      xschem leaf cells (.sch, .sym), the reasons for sizes beside the devices
    spice/      bgr.spice, ldo.spice, stavreg.spice (levels above; *_open variants open the loops)
    layout/     Magic Tcl, one script per drawn cell (bgr_core, bgr_amp, bgr_startup)
    benches/    ngspice decks; command benches vref_temp.tcl and model.tcl; records.tcl (make
                records); crossings.toml (corners at the ranges' crossings, for `make crossings`)
    measure/    Tcl measurement scripts (wave.tcl library; wakeup, loop, spread, pg_seq, iq,
                startup, disturb, duty, crossings)
    signoff/    stavreg.toml (configuration), stavreg.limits.toml (equal copy of the lock),
                bgr_core.toml, bgr_amp.toml, bgr_startup.toml (the drawn cells), pending
    tests/      measure.test, vref_temp.test, duty.test, run.sh; cases/ (known-answer waveforms written here,
                with their generator make_cases.tcl); faults/ (planted-fault patches)
    docs/       datasheet.md, review.md, design_review.rst, failures.md, crossings.md, records.md
                and records_temp*.csv (make records); plots/ (PNGs: curves by `make plots` and
                `make records` from plots.gp, layouts by `make layout-png` from layout_png.py)
    model/      stavreg.va, the Verilog-A model of the whole IP

## Open items

signoff/pending, printed by CI, lists what is not met or not built: the short's release at two
crossings of the ranges (docs/crossings.md), and observations that have no row yet (kickback onto
VREF, uvlo on very slow ramps, VOUT on a load release, VREF's dip when RDY rises). Every locked
row is met. docs/review.md has the state of each review finding.
