# stavreg

stavreg is an always-on 0.5 V reference and capless 0.9 V LDO for the wake domain of a
power-management chip, on SKY130 (sky130A). It takes 1.5-1.95 V, gives 0.9 V at 0-1 uA with
100 pF on chip, works over 0-70 C, draws under 400 nA enabled and under 10 nA off, and has an
enable pin and a power-good output. Its reference is a nanoamp current-mode (Banba) bandgap whose
branches are set by multi-megohm res_xhigh_po resistors. The architecture is carried over from the
65 nm regulator of "A Sub-Microwatt Implantable Alcohol and pH Biosensor" (sections 3.2 and 3.3);
docs/datasheet.md lists each change and why.

Every block is at transistor level, and all ten leaf cells are drawn in Magic: every row runs on
their extracted netlists (capacitance only). A Verilog-A model of the whole IP
(model/stavreg.va, compiled by OpenVAF) takes its parameters from block runs at each corner and
carries the records too long for transistors. stavreg has no synthesised logic: EN, RDY and PG
gating are static CMOS at transistor level, so there is no logic bench, Liberty or OpenROAD flow.

## Block diagram

```
          VIN (1.5-1.95 V)
           |
 EN ->[en_buf]-- ENI, EN_B ----------------------+
           |   RDY = ENI and REF_OK and UV_OK     |
           |   uvlo: UV_OK while VIN > about 1.40 V (rising) / 1.33 V (falling), 1.3 ms after REF_OK
           |                                      v
           |        +------------------ bgr ---------------------------+
           |        | bgr_startup: kick NK (through RK) from VG into VA |
           |        |   until the core current is seen; REF_OK 0.3 ms later
           |        | bgr_core: P1-P7 lvt, degenerated; Q1:Q2 = 1:8;    |---> VREF 0.5 V
           |        |   R1, R2A/B, R3 (res_xhigh_po, 10-124 MOhm)       |---> IB_EA, IB_PG (10 nA)
           |        | bgr_amp: VA, VB -> VG, tail from the core (IB_AMP)|
           |        +---------------------------------------------------+
           |
           |   ldo: ldo_ea (REF = VREF, to M1 through RF 130 MOhm once RDY is high; FB; tail on ENI;
           |          cascoded output CX; current limit; CX catch)
           |          -- GATE --> ldo_pass (PMOS 200/0.5, Cc 15 pF CX to VOUT, CG 2 pF, clamp on RDY) --> VOUT 0.9 V
           |        VOUT -> cout_mos (100 pF), ldo_div (18 MOhm: FB, PGS; CFF to FB)
           |
           |   pg_comp: PGS against VREF, hysteresis, and RDY, and 1 ms after RDY --> PG
          GND
```

Leaf cells are xschem schematics in `cells/` (en_buf, uvlo, bgr_core, bgr_amp, bgr_startup, ldo_ea,
ldo_pass, ldo_div, cout_mos, pg_comp); the levels above are hand-written SPICE in `spice/`
(bgr.spice, ldo.spice, stavreg.spice). Each leaf cell has a layout, one Magic Tcl script in
`layout/`, and its own configuration in `signoff/` with one row on the block alone. The
schematics were first laid out (devices with a label on each pin, no drawn wires) by scratch
scripts that are not part of the project; they are the sources now, are edited as xschem files,
and are all drawn with wires. A drawn cell's schematic holds no wire-load capacitors (the
extraction gives the real ones); the estimated loads between blocks stay in `spice/`.

## Results

The figures below come from run 503b1ea: `bash .ci/run` on a clean clone of commit 503b1ea
(`env -i`, empty HOME, CI=true, 8 cores), which ran `make`, the Tcl tests (173 passed, 0 failed)
and `signoff run` on every configuration. bgr_core, bgr_amp and bgr_startup are simulated from
their **extracted layouts** (capacitance only), every other block from its **schematic**; the row
model_wakeup compares the **model** with those transistors, and pg_delay_margin is a figure that
the model bench takes from its transistor block runs. Since 503b1ea the short bench's short
starts at 4 ms, not 3 ms (docs/failures.md 76; the short rows' figures at the sign-off corners
moved by under 0.1 %), and documents, schematic texts and the datasheet's curves have changed;
the final commit's own CI run is named in the closing note of its issue. An all-schematic run of this circuit has not been made. Corners: tt (1.8 V, 27 C),
ss_cold (ss, 1.5 V, 0 C, res and cap high), ff_hot (ff, 1.95 V, 70 C, res and cap low).

Locked rows:

| row | limit | run 503b1ea (worst, where) | state |
|---|---|---|---|
| function_tt: VOUT 10 ms after EN, 1 uA, PG high | 0.873-0.927 V | 0.9014 V (tt) | met |
| function: the same at every corner | 0.873-0.927 V | 0.8960-0.9047 V (ff_hot low, ss_cold high) | met |
| vout_accuracy: 1.5/1.95 V, 0/70 C, 0 and 1 uA | <= 3 % | 0.707 % (ss_cold, 0 C, 1.95 V) | met |
| vout_mismatch_low: 30 samples at tt, mean - 3 sigma | >= 0.8505 V | 0.8736 V | met |
| vout_mismatch_high: 30 samples at tt, mean + 3 sigma | <= 0.9495 V | 0.9324 V | met |
| wakeup: EN to VOUT within 1 % with PG high, 200 pF | <= 10 ms | 2.669 ms (tt, no load) | met |
| wakeup_stretch | <= 3 ms | 2.669 ms | met (stretch) |
| iq_enabled: no load, divider included | <= 400 nA | 196.8 nA (tt) | met |
| iq_shutdown: after 12 ms off | <= 10 nA | 1.43 nA (ff_hot) | met |
| ldo_phase_margin: 0/1 uA, 0/100 pF outside | >= 50 deg | 79.9 deg (ff_hot, no load, 200 pF) | met |
| vref_spread: 0-70 C, kit resistor TC restored, 20 samples a corner | <= 4 mV | 1.351 mV (ss_cold) | met |
| vref_spread_stretch | <= 1.5 mV | 1.351 mV | met (stretch) |
| psrr_dc: 0 and 1 uA | >= 35 dB | 58.8 dB (ss_cold, no load) | met |
| bgr_phase_margin | >= 45 deg | 81.0 deg (tt) | met |
| bgr_startup: VREF 5 ms after a 1 us or 10 ms ramp | 0.45-0.55 V | 0.4967-0.5004 V | met |
| model_wakeup: model's wake-up against the transistors', no load, 200 pF | <= 15 % | 8.52 % (ss_cold; tt 0.15 %, ff_hot 0.24 %) | met |

The project's own rows (design review findings), same run:

| row | limit | worst (where) | state |
|---|---|---|---|
| uvlo_hold_rdy / uvlo_hold_vout / uvlo_hold_vout_end (D1): VIN held at 1.0/1.2/1.35 V for 4 ms, then the corner's supply | 0 us / <= 50 mV / 0.873-0.927 V | 0 us / 42.1 mV (ff_hot, 1.35 V) / 0.8960-0.9050 V | met |
| uvlo_hold_vref_dip (D2): VREF's largest excursion after RDY rises | <= 5 mV | 2.89 mV (ff_hot, 1.35 V); 1.55 mV at best | met |
| pg_ramp_rdy_low (D1): RDY's rises below 1.3 V on the 100 ms ramp | 0 | 0 | met |
| iq_enabled_budget (D8) | <= 200 nA | 196.8 nA (tt) | met |
| load_step_vout_min / _max / load_step_pg_hold (D7): 0 -> 1 uA and back, 100 ns edges | >= 0.855 V / <= 0.945 V / 0 | 0.8365 V (ff_hot, 100 pF in all) / 0.9867 V (ss_cold) / 0 | open (pending) / open (pending) / met |
| pg_threshold_rise_mismatch_corners / _fall_mismatch_corners (D4): 30 samples at ss_cold and ff_hot, 3 sigma | >= 0.81 V / <= 0.765 V | 0.8153 V (ff_hot) / 0.7648 V (ss_cold) | met (the falling point 0.2 mV inside) |
| pg_vout_at_rise (R7, C3): lowest VOUT at a PG rise; ramps, re-enables, glitches; 100/200 pF | >= 0.81 V | 0.899 V (ss_cold) | met |
| pg_rises_per_enable / pg_rises_long_enable / pg_low_while_off (R7) | <= 1 / >= 1 / 0 | 1 / 1 / 0 | met |
| pg_ramp_vout_at_rise / pg_ramp_rises / pg_ramp_rises_min (C3): 100 ms ramp | >= 0.81 V / <= 1 / >= 1 | 0.893 V (ss_cold) / 1 / 1 | met |
| pg_dist_vout_at_rise (R7): VIN dip to 1.1 V, load step and pulse, pull-down | >= 0.81 V | 0.857 V (tt) | met |
| pg_hold_load_pulse, pg_hold_load_pulse_hot (second review, case 1) | 0 falls | 0 | met |
| pg_falls_when_low / pg_rises_after_low (second review, case 2) | 0.65-0.765 V / >= 0.81 V | 0.706-0.736 V / 0.857 V (tt) | met |
| vout_max_wakeup / vout_max_startup (R8) | <= 0.927 V | 0.909 V (ss_cold) / 0.908 V (tt) | met |
| vout_off (R9): VOUT after 12 ms off, ff_hot | <= 50 mV | 8.6 mV | met |
| bgr_startup_samples (R1): bandgap alone, 20 samples at ss_cold and ff_hot, both ramps | 0.45-0.55 V | 0.4813 V (ff_hot, 10 ms, sample 2) | met |
| reenable_vref / _high, reenable_vout / _high (R1): after 10 us and 100 us off | 0.45-0.55 V / 0.873-0.927 V | 0.4967-0.5004 V / 0.8960-0.9047 V | met |
| kick_off (R1): the drop on RK over RK in regulation | <= 20 pA | 1.54 pA (ff_hot, 70 C, 1.95 V) | met |
| kick_vref_shift (R1): VREF with the kick device against an ideal switch, worst of 0-70 C | <= 0.3 mV | 0.049 mV (ss_cold, 1.95 V) | met |
| mirror_headroom, mirror_headroom_startup (R2): lowest V_SD of P1-P7 | >= 100 mV | 251.5 mV (ss_cold) | met |
| bgr_mm_vref_sigma, bgr_mm_p2p1_sigma, bgr_mm_p3p1_sigma (R3, D5): bandgap alone, 30 samples at tt | 4.4 mV / 0.45 % / 0.45 % | 5.05 mV / 0.353 % / 0.440 % | printed (stretch): the ratios now meet their budget, VREF's sigma does not |
| bgr_amp_tail (R4) | 5-20 nA | 8.55 nA (ss_cold) | met |
| line_step_vout_min / _max, line_ramp_error, line_pg_hold (C1) | >= 0.81 V / <= 0.99 V, <= 3 %, 0 | 0.889 V (ff_hot) / 0.920 V (ss_cold), 1.01 %, 0 | met |
| brownout_peak, brownout_pg_bad (C2): dips to 1.4/1.2/1.0/0.8 V | <= 0.99 V, <= 50 us | 0.910 V (tt), 11.1 us (ss_cold, 0.8 V) | met |
| short_current, short_peak, short_pg_bad (C2, D3): 1 ohm for 2 ms | <= 50 uA, <= 0.99 V, <= 50 us | 6.88 uA, 0.907 V, 47.5 us (ss_cold) | met |
| vout_max_powerdown (C5) | <= 0.927 V | 0.906 V (ss_cold) | met |
| pg_threshold_rise / _fall (C5) | >= 0.81 V / <= 0.765 V | 0.847 V (ff_hot) / 0.733 V (ss_cold) | met |
| pg_threshold_rise_mismatch / _fall_mismatch (C5): 30 samples at tt, 3 sigma | >= 0.81 V / <= 0.765 V | 0.8193 V / 0.7539 V | met |
| vin_min (C5): lowest VIN holding VOUT within 3 %, VIN falling at 40 mV/ms | <= 1.5 V | 1.329 V (ff_hot) | met |
| pg_delay_margin (R7, D2): PG's delay after RDY less the later of VREF's 99 % and VOUT's 1 % entry after RDY, block runs of the model bench | >= 0 ms | 0.160 ms (ss_cold; tt 0.51, ff_hot 0.58 ms) | met |

The iq bench prints each block's share at tt: bgr 79.9 nA, ldo with its divider 91.8 nA, uvlo
15.4 nA, pg_comp 9.7 nA, en_buf under 0.1 nA (245.5 nA in all before the repairs of D8).

Planted faults, each caught in that run (faults 4 of 4): rdy_polarity (R9: the regulator given
RDY_B, caught by vout_off), start_enable_polarity and start_enable_polarity_ac (R10: the start-up
cell enabled by EN_B, the core never starts; caught by function and psrr_dc), pg_delay_cap (R7:
pg_comp's delay capacitor built 5 x 5 um instead of 15 x 15 um, a figure of the model bench,
caught by pg_delay_margin); in signoff/bgr_core.toml, q2_emitter_open (one Q2 unit's emitter left
off VQ2 in the layout script, caught by LVS). The drawn cells' own configurations each end in
SIGNOFF PASS in the same run:

| cell | area (CELL.area_um2) | block row | worst in run 503b1ea |
|---|---|---|---|
| bgr_core | 112,916 um2 | core_vref_balanced, 0.485-0.515 V | 0.5023 V |
| bgr_amp | 25,165 um2 | amp_gain >= 40 dB | 44.42 dB |
| bgr_startup | 37,516 um2 | kick_released <= 20 pA | 1.26 pA |

**Only SIGNOFF PASS is signed off.** Run 503b1ea ended SIGNOFF OPEN on stavreg: spec 64 of 66
items, the two open ones (load_step_vout_min, load_step_vout_max) being project rows of the last
review that stand in signoff/pending; every locked row is met. The three drawn cells ended
SIGNOFF PASS.

## Tools

The project needs, on the machine: `signoff` (the project's sign-off command; its last line is the
verdict, and only SIGNOFF PASS is signed off), ngspice 45, xschem, Magic, netgen and KLayout (the
layouts, their DRC, LVS and extraction), tclsh 8.6 with tcllib (tcltest, csv), GNU make, and the
sky130A kit under PDK_ROOT (default /opt/pdk), OpenVAF (the model); gnuplot only for `make plots`.
`.ci/run` installs make, tcl and tcllib from Debian where they are missing and stops with an error
if ngspice, xschem, Magic, netgen, KLayout, OpenVAF, signoff or the kit is missing.

## Set-up and use

    make              # netlist the cells (xschem -> build/cells), draw the layouts, and run the
                      #   whole circuit at tt: the function bench (VOUT 10 ms after EN, 1 uA) and the
                      #   quiescent current with each block's share
    make test         # netlists and layouts from source, the Tcl tests, `signoff run` on every
                      #   configuration in signoff/, the pending list; ends "test: N passed, N failed"

`.ci/run` installs what is missing, builds from source, runs `make` and then `make test`; it passes with an
empty HOME. While designing, one bench at one corner:
`signoff sim signoff/stavreg.toml BENCH --corner tt`. Other targets:

    make layout       # every Magic script in layout/ -> build/layout/CELL.mag, CELL.gds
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

`bash .ci/run` on a clean clone of 503b1ea (`env -i`, empty HOME, CI=true, 8 cores) passed in
28 min 27 s (1707 s), within the 30 min aim: `test: 173 passed, 0 failed`, signoff's spec check
1425 s, the four faults 180 s. The same command on 935a251 (documents and the short bench's start
changed) passed in 30 min 50 s (1850 s; spec check 1568 s, faults 168 s), over the aim: the aim is
met in one run and missed in the other (signoff/pending, ci-time). The table gives the median seconds for one run of each bench, read
from the run folders' file times of that run, beside the medians of run 929dd9b (34 min 37 s,
spec check 1727 s) in the column "before". The largest share is still pg_thr: the D4 sample rows
at ss_cold and ff_hot add 60 runs, and Gear with 5 us steps (against false points,
docs/failures.md 62) nearly doubles each. Earlier clean-clone runs: 23 min 26 s (7c7d8ef),
20 min 26 s (88b86fa), 21 min 55 s (289e6ec), 32 min 24 s (dd58589), 34 min 37 s (929dd9b).

| bench | what it runs | s a run | s a run, before (929dd9b) | runs in CI |
|---|---|---|---|---|
| function | whole circuit, EN at 0.1 ms, 1 uA, 10 ms (10 us steps) | 20 | 32 | 3 |
| regulation | VOUT at 0 and 1 uA, 10 ms (Gear, 10 us steps) | 18 | 21 | 42 (12 + 30 samples) |
| wakeup | EN edge, 30 ms | 41 | 72 | 6 |
| iq | enabled, then 12 ms off, 22 ms; power-down kick; each block through its own ammeter | 39 | 42 | 8 |
| ldo_loop | optran 8 ms (10 us steps), then two AC runs (Tian) | 31 | 46 | 12 |
| psrr | optran 8 ms, then AC | 31 | 41 | 6 |
| bgr_loop | optran 8 ms, then two AC runs | 41 | 62 | 3 |
| bgr_mm | bandgap alone, optran 10 ms | 3 | 3 | 30 samples |
| startup | VIN ramp, 15 ms | 26 | 45 | 6 |
| startup_bgr | bandgap alone, VIN ramp, 15 ms (20 us steps) | 4 | 4 | 80 (20 samples x 2 corners x 2 ramps) |
| reenable | EN off 10 us and 100 us, 24 ms | 55 | 60 | 3 |
| vin_min | VIN falling from the corner's input to 1.0 V, 30 ms | 46 | 64 | 3 |
| pg_seq | ramps of 1 us, 100 us, 10 ms, re-enables, glitches, 77 ms (5 us steps) | 179 | 217 | 6 |
| pg_ramp | 100 ms VIN ramp, 106 ms (5 us steps) | 130 | 155 | 6 |
| pg_dist | VIN dip, load pulse, pull-down, 45 ms | 67 | 100 | 6 |
| line_step | 1.5 <-> 1.95 V steps (10 us) and 2.5 ms ramps, 11 ms (5 us steps) | 23 | 30 | 12 |
| brownout | VIN dips to 1.4/1.2/1.0/0.8 V for 2 ms, 8 ms (5 us steps) | 26 | 32 | 24 |
| short | VOUT to ground through 1 ohm for 2 ms, 8 ms (5 us steps) | 22 | 28 | 6 |
| pg_thr | VOUT forced down to 0.65 V and up at 0.1 V/ms, 8.5 ms (Gear, 5 us steps) | 28 | 29 | 96 (6 + 30 samples x 3 corners) |
| uvlo_hold | VIN held at 1.0/1.2/1.35 V for 4 ms, then stepped up, 8 ms (5 us steps) | 19 | 23 | 18 |
| load_step | 0 -> 1 uA and back with 100 ns edges, 6 ms (2 us steps) | 26 | 31 | 6 |
| vref_temp | bandgap, 5 temperatures x corrected and plain, 4 ms each from a power-up | | 24 | 60 (20 samples x 3 corners) |
| vref_kick | bandgap, 5 temperatures, corrected, with the kick and with an ideal switch in its place | | 22 | 6 (2 inputs x 3 corners) |
| model | block runs, then wake-up on transistors (30 ms) and on the model | | 80-100 | 3 |
| **total** | | | | **451**, plus the planted faults' reruns |

The command benches (vref_temp, vref_kick, model) write no run folders that the table reads; their
times here are from earlier runs.

## Tree

    cells/      xschem leaf cells (.sch, .sym), the reasons for sizes beside the devices
    spice/      bgr.spice, ldo.spice, stavreg.spice (levels above; *_open variants open the loops)
    layout/     Magic Tcl, one script per leaf cell
    benches/    ngspice decks; command benches vref_temp.tcl and model.tcl; records.tcl (make
                records); crossings.toml (corners at the ranges' crossings, for `make crossings`)
    measure/    Tcl measurement scripts (wave.tcl library; wakeup, loop, spread, pg_seq, iq,
                startup, disturb, duty, crossings)
    signoff/    stavreg.toml (configuration), stavreg.limits.toml (equal copy of the lock),
                CELL.toml for each drawn cell (its DRC, LVS and one row), pending
    tests/      measure.test, vref_temp.test, duty.test, run.sh; cases/ (known-answer waveforms written here,
                with their generator make_cases.tcl); faults/ (planted-fault patches)
    docs/       datasheet.md, review.md, design_review.rst, failures.md, crossings.md, records.md
                and records_temp*.csv (make records); plots/ (PNGs: curves by `make plots` and
                `make records` from plots.gp, layouts by `make layout-png` from layout_png.py)
    model/      stavreg.va, the Verilog-A model of the whole IP

## Open items

signoff/pending, printed by CI, lists what is not met or not built. From the review of the
transients and the drawn core: the 1 uA load step (D7, 0.837-0.987 V against 0.855-0.945 V; three
attempts recorded) and PG's fall after the short at one crossing (50.21 us against 50 us,
docs/crossings.md). Older observations with no row: kickback onto VREF through pg_comp's pair. Every locked row is met. Two figures sit close
to their limits: pg_threshold_fall_mismatch_corners (0.7648 V against 0.765 V at ss_cold) and
CI's time (28 min 27 s and 30 min 50 s in two clean-clone runs against 30 min; pending ci-time). docs/review.md has the state of each review finding.
