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
logic, the lock-out and power-good stay schematics. The Verilog-A model is not written yet (see
"Open items").

## Block diagram

```
          VIN (1.5-1.95 V)
           |
 EN ->[en_buf]-- ENI, EN_B ----------------------+
           |   RDY = ENI and REF_OK and UV_OK     |
           |   uvlo: UV_OK while VIN > 1.385 V (rising) / 1.32 V (falling)
           |                                      v
           |        +------------------ bgr ---------------------------+
           |        | bgr_startup: kick NK (through RK) from VG into VA |
           |        |   until the core current is seen; REF_OK 0.3 ms later
           |        | bgr_core: P1-P7 lvt, degenerated; Q1:Q2 = 1:8;    |---> VREF 0.5 V
           |        |   R1, R2A/B, R3 (res_xhigh_po, 10-124 MOhm)       |---> IB_EA, IB_PG (10 nA)
           |        | bgr_amp: VA, VB -> VG, tail from the core (IB_AMP)|
           |        +---------------------------------------------------+
           |
           |   ldo: ldo_ea (REF = VREF, FB; tail on RDY; cascoded output CX; current limit)
           |          -- GATE --> ldo_pass (PMOS 200/0.5, Cc 15 pF CX to VOUT, CG 2 pF, clamp on RDY) --> VOUT 0.9 V
           |        VOUT -> cout_mos (100 pF), ldo_div (18 MOhm: FB, PGS)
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

The figures below come from two runs of the circuit at commit a65c017 (working tree, 8 cores):
- `signoff run signoff/stavreg.toml -j 8`, whole: bgr_core, bgr_amp and bgr_startup from their
  **extracted layouts** (capacitance only), every other block from its **schematic**;
- `signoff sim signoff/stavreg.toml function regulation wakeup iq ldo_loop vref_temp psrr
  bgr_loop startup --schematic`: the locked rows with every block from its **schematic**.

That whole run shared the machine with two other simulation jobs, and the pg_seq runs hit the
bench's 10-minute time-out, so the pg_seq rows (pg_vout_at_rise, pg_rises_per_enable,
pg_rises_long_enable, pg_low_while_off) give no figure in it; theirs below come from the whole
run before it (commit e791388, the same pg_seq deck and cells, 34 min on 8 cores, verdict
SIGNOFF OPEN), and pg_seq's time-out is now 30 minutes. The time-out made that run's verdict
SIGNOFF FAIL; the clean-clone CI run of the final commit is the project's verdict. No figure
here is from the model. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.5 V, 0 C, res and cap high),
ff_hot (ff, 1.95 V, 70 C, res and cap low).

Locked rows, drawn bandgap extracted against all schematic:

| row | limit | extracted bandgap (whole run) | all schematic | state |
|---|---|---|---|---|
| function_tt: VOUT 10 ms after EN, 1 uA, PG high | 0.873-0.927 V | 0.9009 V (tt) | 0.9009 V | met |
| function: the same at every corner | 0.873-0.927 V | 0.8949 V (ff_hot) | 0.8949 V | met |
| vout_accuracy: 1.5/1.95 V, 0/70 C, 0 and 1 uA | <= 3 % | 0.656 % (ss_cold, 0 C, 1.95 V) | 0.655 % | met |
| vout_mismatch_low: 30 samples at tt, mean - 3 sigma | >= 0.8505 V | 0.8715 V | 0.8654 V | met |
| vout_mismatch_high: 30 samples at tt, mean + 3 sigma | <= 0.9495 V | 0.9279 V | 0.9298 V | met |
| wakeup: EN to VOUT within 1 % with PG high, 200 pF | <= 10 ms | 1.703 ms (ss_cold, 1 uA) | 1.696 ms | met |
| wakeup_stretch | <= 3 ms | 1.703 ms | 1.696 ms | met (stretch) |
| iq_enabled: no load, divider included | <= 400 nA | 227.6 nA (tt) | 227.7 nA | met |
| iq_shutdown: after 12 ms off | <= 10 nA | 1.01 nA (ff_hot) | 1.27 nA | met |
| ldo_phase_margin: 0/1 uA, 0/100 pF outside | >= 50 deg | 76.8 deg (ff_hot, no load, 200 pF) | 76.7 deg | met |
| vref_spread: 0-70 C, kit resistor TC restored, 20 samples a corner | <= 4 mV | 1.222 mV (ss_cold) | 1.235 mV | met |
| vref_spread_stretch | <= 1.5 mV | 1.222 mV | 1.235 mV | met (stretch) |
| psrr_dc: 0 and 1 uA | >= 35 dB | 58.4 dB (ss_cold, no load) | 58.8 dB | met |
| bgr_phase_margin | >= 45 deg | 81.8 deg (ss_cold) | 82.4 deg (tt) | met |
| bgr_startup: VREF 5 ms after a 1 us or 10 ms ramp | 0.45-0.55 V | 0.4964 V (ff_hot, 1 us) | 0.4964 V | met |
| model_wakeup: model against transistors | <= 15 % | no model yet | | open (pending) |

The project's own rows (design review findings), same whole run:

| row | limit | worst (where) | state |
|---|---|---|---|
| pg_vout_at_rise (R7, C3): lowest VOUT at a PG rise; ramps of 1 us, 100 us, 10 ms; re-enables, glitches; 100/200 pF | >= 0.81 V | 0.848 V (ss_cold; run e791388) | met |
| pg_rises_per_enable / pg_rises_long_enable / pg_low_while_off (R7) | <= 1 / >= 1 / 0 | 1 / 1 / 0 (run e791388) | met |
| pg_ramp_vout_at_rise / pg_ramp_rises / pg_ramp_rises_min (C3): 100 ms ramp | >= 0.81 V / <= 1 / >= 1 | 0.848 V (tt) / 1 / 1 | met |
| pg_dist_vout_at_rise (R7): VIN dip to 1.1 V, load step and pulse, pull-down | >= 0.81 V | 0.850 V (ss_cold) | met |
| pg_hold_load_pulse, pg_hold_load_pulse_hot (second review, case 1) | 0 falls | 0 | met |
| pg_falls_when_low / pg_rises_after_low (second review, case 2) | 0.65-0.765 V / >= 0.81 V | 0.744 V (ss_cold) / 0.852 V (tt) | met |
| vout_max_wakeup / vout_max_startup (R8) | <= 0.927 V | 0.906 V / 0.904 V (ss_cold) | met |
| vout_off (R9): VOUT after 12 ms off, ff_hot | <= 50 mV | 8.7 mV | met |
| bgr_startup_samples (R1): bandgap alone, 20 samples at ss_cold and ff_hot, both ramps | 0.45-0.55 V | 0.4866 V (ff_hot, 1 us, sample 14) | met |
| reenable_vref / _high, reenable_vout / _high (R1): after 10 us and 100 us off | 0.45-0.55 V / 0.873-0.927 V | 0.4964-0.5001 V / 0.8949-0.9042 V | met |
| kick_off (R1): the drop on RK over RK in regulation, an upper bound on the kick's current | <= 20 pA | 1.50 pA (ff_hot, 70 C, 1.95 V) | met |
| mirror_headroom, mirror_headroom_startup (R2): lowest V_SD of P1-P7 | >= 100 mV | 251 mV (ss_cold) | met |
| bgr_mm_vref_sigma, bgr_mm_p2p1_sigma, bgr_mm_p3p1_sigma (R3): bandgap alone, 30 samples at tt | 4.4 mV / 0.45 % / 0.45 % | 4.31 mV / 0.49 % / 0.47 % | printed (stretch): the two ratios miss their budget |
| bgr_amp_tail (R4) | 5-20 nA | 8.55 nA (ss_cold) | met |
| line_step_vout_min / _max, line_ramp_error, line_pg_hold (C1) | >= 0.81 V / <= 0.99 V, <= 3 %, 0 | 0.883 V (ff_hot) / 0.923 V (ss_cold), 0.92 %, 0 | met |
| brownout_peak, brownout_pg_bad (C2): dips to 1.4/1.2/1.0/0.8 V | <= 0.99 V, <= 50 us | 0.915 V (tt), 21.4 us (ss_cold, 0.8 V) | met |
| short_current, short_peak, short_pg_bad (C2): 1 ohm for 2 ms | <= 50 uA, <= 0.99 V, <= 50 us | 6.77 uA, 0.949 V (tt), 46.0 us (ss_cold) | met (little margin on PG; missed at two crossings, see pending) |
| vout_max_powerdown (C5) | <= 0.927 V | 0.906 V (ss_cold) | met |
| pg_threshold_rise / _fall (C5) | >= 0.81 V / <= 0.765 V | 0.839 V (ff_hot) / 0.740 V (ss_cold) | met |
| pg_threshold_rise_mismatch / _fall_mismatch (C5): 30 samples at tt, 3 sigma | >= 0.81 V / <= 0.765 V | 0.8157 V / 0.7581 V | met |
| vin_min (C5): lowest VIN holding VOUT within 3 %, VIN falling at 40 mV/ms | <= 1.5 V | 1.328 V (ss_cold: the lock-out's falling point) | met |

Planted faults, each caught in that run: rdy_polarity (R9: the regulator given RDY_B, caught by
vout_off), start_enable_polarity and start_enable_polarity_ac (R10: the start-up cell enabled by
EN_B, the core never starts; caught by function and psrr_dc); in signoff/bgr_core.toml,
q2_emitter_open (one Q2 unit's emitter left off VQ2 in the layout script, caught by LVS). The
drawn cells' own configurations each end in SIGNOFF PASS:

From `signoff run signoff/CELL.toml` on the same tree:

| cell | area (CELL.area_um2) | block row | tt / ss_cold / ff_hot |
|---|---|---|---|
| bgr_core | 113,020 um2 | core_vref_balanced, 0.485-0.515 V | 0.5005 / 0.5022 / 0.4983 V |
| bgr_amp | 25,165 um2 | amp_gain >= 40 dB | 44.98 / 44.39 / 44.67 dB |
| bgr_startup | 30,527 um2 | kick_released <= 20 pA | 1.01 / 0.70 / 1.37 pA |

**Only SIGNOFF PASS is signed off**; stavreg is not signed off yet (the model is still missing).

## Tools

The project needs, on the machine: `signoff` (the project's sign-off command; its last line is the
verdict, and only SIGNOFF PASS is signed off), ngspice 45, xschem, Magic, netgen and KLayout (the
layouts, their DRC, LVS and extraction), tclsh 8.6 with tcllib (tcltest, csv), GNU make, and the
sky130A kit under PDK_ROOT (default /opt/pdk); gnuplot only for `make plots`. `.ci/run` installs
make, tcl and tcllib from Debian where they are missing and stops with an error if ngspice,
xschem, Magic, netgen, KLayout, signoff or the kit is missing.

## Set-up and use

    make              # netlist the cells (xschem -> build/cells) and run the whole circuit at tt:
                      #   the function bench (VOUT 10 ms after EN, 1 uA) and the quiescent current
    make test         # netlists and layouts from source, the Tcl tests, `signoff run` on every
                      #   configuration in signoff/, the pending list; ends "test: N passed, N failed"

`.ci/run` installs what is missing, builds from source and calls `make test`; it passes with an
empty HOME. While designing, one bench at one corner:
`signoff sim signoff/stavreg.toml BENCH --corner tt`. Other targets:

    make layout       # the three Magic scripts -> build/layout/CELL.mag, CELL.gds
    make layout-png   # docs/plots/CELL.png from each GDS (KLayout; committed, generated here)
    make plots        # the datasheet's curves (gnuplot)
    make crossings    # outside CI: short benches at the six crossings of the ranges and the
                      #   regulation mismatch run at ss_cold and ff_hot -> build/crossings/table.md
    make r10          # outside CI: every bench at tt on a copy whose core never starts
                      #   (design review R10); every guarded figure must read failing

## Benches and CI time (design review R11)

Median seconds for one run of each bench, read from the run folders' file times (ngspice 45, this
machine, 8 cores). Column A: the whole run at a65c017 above, which shared the cores with two
other jobs (about 15 simulations on 8 cores, so about twice the alone time); column B: a check of
the benches changed last (`signoff sim ... --samples 0 -j 8`, alone on the machine). Drawing the
bandgap made every whole-circuit run about 2.5 times slower than the first cut (97 unit resistors
in bgr_core, each a behavioural element; docs/failures.md 31, 39). `.ci/run` on a clean clone of commit dd58589, with an empty HOME, passed in 32 min 24 s
(`test: 141 passed, 0 failed`; signoff's spec check 30.3 min, the faults 73 s): over the 30
minutes aimed at, listed in signoff/pending (ci-time).

| bench | what it runs | s a run, A | s a run, B | runs in CI |
|---|---|---|---|---|
| function | whole circuit, EN at 0.1 ms, 1 uA, 10 ms (10 us steps) | 51 | 26 | 3 |
| regulation | VOUT at 0 and 1 uA, 10 ms (10 us steps) | 54 | 23 | 42 (12 + 30 samples) |
| wakeup | EN edge, 30 ms | 163 | | 6 |
| iq | enabled, then 12 ms off, 22 ms; power-down kick | 67 | | 8 |
| ldo_loop | optran 8 ms, then two AC runs (Tian) | 83 | 43 | 12 |
| psrr | optran 8 ms, then AC | 60 | 24 | 6 |
| bgr_loop | optran 8 ms, then two AC runs | 90 | 42 | 3 |
| bgr_mm | bandgap alone, optran 10 ms | 6 | | 30 samples |
| startup | VIN ramp, 15 ms | 91 | | 6 |
| startup_bgr | bandgap alone, VIN ramp, 15 ms (20 us steps) | 11 | | 80 (20 samples x 2 corners x 2 ramps) |
| reenable | EN off 10 us and 100 us, 24 ms | 151 | | 3 |
| vin_min | VIN falling from the corner's input to 1.0 V, 30 ms | 104 | | 3 |
| pg_seq | ramps of 1 us, 100 us, 10 ms, re-enables, glitches, 77 ms (5 us steps) | over 600 (timed out) | | 6 |
| pg_ramp | 100 ms VIN ramp, 106 ms (5 us steps) | 525 | | 6 |
| pg_dist | VIN dip, load pulse, pull-down, 45 ms | 271 | | 6 |
| line_step | 1.5 <-> 1.95 V steps (10 us) and 2.5 ms ramps, 11 ms (5 us steps) | 51 | 34 | 12 |
| brownout | VIN dips to 1.4/1.2/1.0/0.8 V for 2 ms, 8 ms (5 us steps) | 56 | 36 | 24 |
| short | VOUT to ground through 1 ohm for 2 ms, 8 ms (5 us steps) | 52 | 38 | 6 |
| pg_thr | VOUT forced down and up at 0.1 V/ms, 7.5 ms | 49 | | 36 (6 + 30 samples) |
| vref_temp | bandgap, 5 temperatures x corrected and plain, 4 ms each from a power-up | 54 | | 60 (20 samples x 3 corners) |
| **total** | | | | **368**, plus the planted faults' reruns |

The whole run before (e791388, alone on the machine but for a minute, with regulation and
function still at 2 us steps) took 34 min on 8 cores; its pg_seq runs took 248 s each.

## Tree

    cells/      xschem leaf cells (.sch, .sym), the reasons for sizes beside the devices
    spice/      bgr.spice, ldo.spice, stavreg.spice (levels above; *_open variants open the loops)
    layout/     Magic Tcl, one script per drawn cell (bgr_core, bgr_amp, bgr_startup)
    benches/    ngspice decks, vref_temp.tcl (command bench), crossings.toml (corners at the
                ranges' crossings, for `make crossings`)
    measure/    Tcl measurement scripts (wave.tcl library; wakeup, loop, spread, pg_seq, iq,
                startup, disturb, crossings)
    signoff/    stavreg.toml (configuration), stavreg.limits.toml (equal copy of the lock),
                bgr_core.toml, bgr_amp.toml, bgr_startup.toml (the drawn cells), pending
    tests/      measure.test, vref_temp.test, run.sh; cases/ (known-answer waveforms written here,
                with their generator make_cases.tcl); faults/ (planted-fault patches)
    docs/       datasheet.md, review.md, design_review.rst, failures.md; plots/ (PNGs: curves by
                `make plots` from plots.gp, layouts by `make layout-png` from layout_png.py)
    model/      empty: the Verilog-A model is the next step

## Open items

signoff/pending, printed by CI, lists what is not met or not built: the model (and its row
model_wakeup, and the planted fault that must move a figure of the model), vref_temp without the
kick device (R1), and the observations that have no row yet (kickback onto VREF, uvlo on very
slow ramps, VOUT on a load release). docs/review.md has the state of each review finding.
