# stavreg

stavreg is an always-on 0.5 V reference and capless 0.9 V LDO for the wake domain of a
power-management chip, on SKY130 (sky130A). It takes 1.5-1.95 V, gives 0.9 V at 0-1 uA with
100 pF on chip, works over 0-70 C, draws under 400 nA enabled and under 10 nA off, and has an
enable pin and a power-good output. Its reference is a nanoamp current-mode (Banba) bandgap whose
branches are set by multi-megohm res_xhigh_po resistors. The architecture is carried over from the
65 nm regulator of "A Sub-Microwatt Implantable Alcohol and pH Biosensor" (sections 3.2 and 3.3);
docs/datasheet.md lists each change and why.

This is the first transistor-level cut: every block is a schematic, nothing is drawn yet, and
the Verilog-A model is not written yet (see "Open items").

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
(bgr.spice, ldo.spice, stavreg.spice). The schematics were first laid out (devices with a label
on each pin, no drawn wires) by scratch scripts that are not part of the project; they are the
sources now and are edited as xschem files.

## Results

Every figure below is from one run: `signoff run signoff/stavreg.toml`, whole, on the
**schematic** netlists (no layout is extracted yet), at the circuit of commit 27cb2fe, 2 min 44 s on 8 cores; the sign-off tool's table is build/signoff/stavreg/spec/table.md.
No figure here is from the model or an extracted layout. Corners: tt (1.8 V, 27 C),
ss_cold (ss, 1.5 V, 0 C, res and cap high), ff_hot (ff, 1.95 V, 70 C, res and cap low).

| row | limit | worst (where) | state |
|---|---|---|---|
| function_tt: VOUT 10 ms after EN, 1 uA, PG high | 0.873-0.927 V | 0.8998 V (tt) | met |
| function: the same at every corner | 0.873-0.927 V | 0.8939 V (ff_hot) | met |
| vout_accuracy: 1.5/1.95 V, 0/70 C, 0 and 1 uA | <= 3 % | 0.73 % (ff_hot, 70 C, 1.5 V) | met |
| vout_mismatch_low: 30 samples, mean - 3 sigma | >= 0.8505 V | 0.8691 V (tt) | met |
| vout_mismatch_high: 30 samples, mean + 3 sigma | <= 0.9495 V | 0.9312 V (tt) | met |
| wakeup: EN to VOUT within 1 % with PG high, 200 pF | <= 10 ms | 2.30 ms (ss_cold, 1 uA) | met |
| wakeup_stretch | <= 3 ms | 2.30 ms | met (stretch) |
| iq_enabled: no load, divider included | <= 400 nA | 187.2 nA (tt) | met |
| iq_shutdown: after 12 ms off | <= 10 nA | 0.48 nA (ff_hot; the run before, whose only difference was 30 fF more wire load, gave 1.11 nA: the cause of that difference was not found) | met |
| ldo_phase_margin: 0/1 uA, 0/100 pF outside | >= 50 deg | 58.4 deg (ff_hot, no load, 100 pF) | met |
| vref_spread: 0-70 C, kit resistor TC restored, 20 samples a corner | <= 4 mV | 1.16 mV (ff_hot) | met |
| vref_spread_stretch | <= 1.5 mV | 1.16 mV | met (stretch) |
| psrr_dc: 0 and 1 uA | >= 35 dB | 58.9 dB (ss_cold, 1 uA) | met |
| bgr_phase_margin | >= 45 deg | 79.4 deg (ss_cold) | met |
| bgr_startup: VREF 5 ms after a 1 us or 10 ms ramp | 0.45-0.55 V | 0.4977-0.5017 V | met |
| model_wakeup: model against transistors | <= 15 % | no model yet | open (pending) |

The project's own rows (design review findings without a locked row), same run:

| row | limit | worst (where) | state |
|---|---|---|---|
| pg_vout_at_rise (R7): lowest VOUT at a PG rise, ramps, re-enables, glitches, 100/200 pF | >= 0.81 V | 0.824 V (tt) | met |
| pg_rises_per_enable / pg_rises_long_enable / pg_low_while_off (R7) | <= 1 / >= 1 / 0 | 1 / 1 / 0 | met |
| pg_dist_vout_at_rise (R7): VIN dip to 1.1 V, load step and pulse, pull-down | >= 0.81 V | 0.828 V (ss_cold) | met |
| pg_hold_load_pulse (second review, case 1): PG stays high through the pulse | 0 falls | 0 | met |
| pg_hold_load_pulse_hot (case 1 at 70 C, every process) | 0 falls | 0 | met |
| pg_falls_when_low (second review, case 2): VOUT at PG's fall, slow pull-down | 0.65-0.765 V | 0.725-0.742 V | met |
| pg_rises_after_low (case 2): VOUT at PG's rise after release | >= 0.81 V | 1.45 V (ss_cold) | met (see limitations) |
| vout_max_wakeup (R8) | <= 0.927 V | 0.907 V (ss_cold) | met |
| vout_max_startup (R8): 1 us and 10 ms ramps, EN tied to VIN | <= 0.927 V | 0.911 V (ff_hot, 10 ms) | met |
| vout_off (R9): VOUT after 12 ms off, ff_hot | <= 50 mV | 7.8 mV | met |
| kick_off (R1): kick drain current in regulation | <= 20 pA | 3e-7 pA | met |
| bgr_amp_tail (R4) | 5-20 nA | 8.6-11.6 nA | met |
| mirror_headroom (R2): lowest V_SD of P1-P7 | >= 100 mV | 282 mV (ss_cold) | met |

The verdict of that run is SIGNOFF OPEN: everything that failed (model_wakeup) is on the pending
list. One planted fault is listed (signoff/stavreg.toml, [[fault]] rdy_polarity: the regulator
given RDY_B for RDY, design review R9); `signoff run` checks that the row vout_off catches it. **Only SIGNOFF PASS is signed off**; stavreg is not signed off yet.

## Tools

The project needs, on the machine: `signoff` (the project's sign-off command; its last line is the
verdict, and only SIGNOFF PASS is signed off), ngspice 45, xschem, tclsh 8.6 with tcllib (tcltest),
GNU make, and the sky130A kit under PDK_ROOT (default /opt/pdk); gnuplot only for `make plots`. `.ci/run` installs make, tcl and
tcllib from Debian where they are missing and stops with an error if ngspice, xschem, signoff or
the kit is missing.

## Set-up and use

    make          # netlist the cells (xschem -> build/cells) and run the whole circuit at tt:
                  #   the function bench (VOUT 10 ms after EN, 1 uA) and the quiescent current
    make test     # the Tcl tests, then `signoff run` on every configuration in signoff/, then
                  #   the pending list; ends with "test: N passed, N failed"

`.ci/run` installs what is missing, builds from source and calls `make test`; it passes with an
empty HOME. While designing, one bench at one corner:
`signoff sim signoff/stavreg.toml BENCH --corner tt`.

## Benches and CI time (design review R11)

Seconds for one run of each bench at ss_cold, alone on one core (ngspice 45, this machine), and
the runs a whole `signoff run` makes; its spec check took 2 min 44 s on 8 cores, and the planted
fault about 3 min more (signoff reruns a clean copy of the spec beside the patched one).

| bench | what it runs | s a run (ss_cold) | runs in CI |
|---|---|---|---|
| function | whole circuit, EN at 0.1 ms, 1 uA, 10 ms | 8.6 | 3 |
| regulation | VOUT at 0 and 1 uA, 10 ms | 8.6 | 42 (12 + 30 mismatch samples) |
| wakeup | EN edge, 30 ms | 9.4 | 6 |
| iq | enabled, then 12 ms off, 22 ms; power-down kick | 8.6 | 6 (3 corners x cext 0/100p) |
| ldo_loop | operating point and two AC runs (Tian) | 4.8 | 12 |
| psrr | operating point and AC | 3.3 | 6 |
| bgr_loop | operating point and two AC runs | 4.6 | 3 |
| startup | VIN ramp, 15 ms | 5.8 | 6 |
| pg_seq | ramps of 1 us, 100 us, 10 ms, re-enables, glitches, 77 ms | 89 (2 runs at once) | 6 |
| pg_ramp | 100 ms VIN ramp, EN tied to VIN, 106 ms | 78 (2 runs at once) | 6 |
| line_step | VIN 1.5 <-> 1.95 V steps (10 us) and 2.5 ms ramps, 11 ms | 25 (2 runs at once) | 12 |
| brownout | VIN dips to 1.4/1.2/1.0/0.8 V for 2 ms, 8 ms | 23 (2 runs at once) | 24 |
| short | VOUT to ground through 1 ohm for 2 ms, 8 ms | 19 | 6 |
| pg_thr | VOUT forced down and up at 0.1 V/ms, 7.5 ms | 18 | 36 (6 + 30 mismatch samples) |
| pg_dist | VIN dip, load pulse, pull-down, 45 ms | 14.1 | 6 |
| vref_temp | bandgap, 5 temperatures x corrected and plain | 5.9 | 60 (20 samples x 3 corners) |
| **total** | | | **240** (the new rows' seconds were timed two runs at a time, beside other work, through `signoff sim`) |

## Tree

    cells/      xschem leaf cells (.sch, .sym), the reasons for sizes beside the devices
    spice/      bgr.spice, ldo.spice, stavreg.spice (levels above; *_open variants open the loops)
    benches/    ngspice decks, and vref_temp.tcl (command bench)
    measure/    Tcl measurement scripts (wave.tcl library; wakeup, loop, spread, pg_seq, iq, startup)
    signoff/    stavreg.toml (configuration), stavreg.limits.toml (equal copy of the lock), pending
    tests/      measure.test, vref_temp.test, run.sh; cases/ (known-answer waveforms written here,
                with their generator make_cases.tcl); faults/ (planted-fault patches)
    docs/       datasheet.md, review.md, design_review.rst, failures.md; plots/ (PNGs, make plots)
    model/, layout/   empty: the model and the layouts are the next steps

## Open items

signoff/pending, printed by CI, lists what is not met or not built: the model (and its row
model_wakeup), the layouts of bgr_core, bgr_amp and bgr_startup, the planted faults, and the
design review's tests that are not built yet. docs/review.md has the state of each review finding.
