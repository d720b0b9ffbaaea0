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

Two whole runs of every row, both on 8 cores:

- **All schematic**: `signoff sim signoff/stavreg.toml BENCH... --schematic -j 3` with every bench
  of signoff/stavreg.toml, on commit 5f22e2c, before any cell of this step was drawn (every block
  from its schematic, wire loads estimated in the schematics).
- **All drawn cells extracted** (run fe48beb): `bash .ci/run` on a clean clone of commit fe48beb
  (`env -i`, empty HOME, CI=true), which ran `make`, the Tcl tests (179 passed) and `signoff run`
  on every configuration; every block from its **extracted layout** (capacitance only). The row
  model_wakeup compares the **model** with those transistors; pg_delay_margin is a figure that
  the model bench takes from its transistor block runs. Since fe48beb only signoff/pending and
  documents have changed; the final commit's own CI run is named in the closing note of its
  issue.

The worst figure of each row and where it falls (corners: tt 1.8 V 27 C; ss_cold ss 1.5 V 0 C,
res and cap high; ff_hot ff 1.95 V 70 C, res and cap low). Locked rows:

| row | limit | all schematic | all drawn cells extracted | state |
|---|---|---|---|---|
| vout_accuracy | <= 3 % | 0.7067 % (ss_cold temp=0 vdd=1.95) | 0.6958 % (ss_cold temp=0 vdd=1.95) | met |
| vout_mismatch_low | >= 0.8505 V | 0.8784 V (tt, 30 samples) | 0.8745 V (tt, 30 samples) | met |
| vout_mismatch_high | <= 0.9495 V | 0.9267 V (tt, 30 samples) | 0.9289 V (tt, 30 samples) | met |
| wakeup | <= 10 ms | 2.666 ms (tt iload=0) | 2.8 ms (tt iload=1u) | met |
| iq_enabled | <= 400 nA | 196.7 nA (tt) | 196.8 nA (tt) | met |
| iq_shutdown | <= 10 nA | 1.692 nA (ff_hot) | 1.578 nA (ff_hot) | met |
| ldo_phase_margin | >= 50 deg | 79.92 deg (ff_hot cext=100p iload=0) | 79.99 deg (ff_hot cext=100p iload=0) | met |
| vref_spread | <= 4 mV | 1.01 mV (ss_cold sample 19) | 1.35 mV (ss_cold sample 13) | met |
| psrr_dc | >= 35 dB | 59.86 dB (ss_cold iload=1u) | 58.6 dB (ss_cold iload=1u) | met |
| wakeup_stretch | <= 3 ms | 2.666 ms (tt iload=0) | 2.8 ms (tt iload=1u) | met |
| vref_spread_stretch | <= 1.5 mV | 1.01 mV (ss_cold sample 19) | 1.35 mV (ss_cold sample 13) | met |
| function_tt | 0.873-0.927 V | 0.9014 V (tt) | 0.9013 V (tt) | met |
| function | 0.873-0.927 V | 0.9047 V (ss_cold) | 0.9046 V (ss_cold) | met |
| bgr_phase_margin | >= 45 deg | 81.64 deg (tt) | 81.22 deg (ff_hot) | met |
| bgr_startup | 0.45-0.55 V | 0.4967 V (ff_hot ramp=10m) | 0.4967 V (ff_hot ramp=10m) | met |
| model_wakeup | <= 15 % | 8.464 % (ss_cold) | 7.593 % (ss_cold) | met |

The project's own rows (design review findings):

| row | limit | all schematic | all drawn cells extracted | state |
|---|---|---|---|---|
| uvlo_hold_rdy | <= 0 us | 0 us (tt cext=100p vhold=1.35) | 0 us (tt cext=100p vhold=1.35) | met |
| uvlo_hold_vout | <= 0.05 V | 42.84 mV (ff_hot cext=0 vhold=1.35) | 41.99 mV (ff_hot cext=0 vhold=1.35) | met |
| uvlo_hold_vref_dip | <= 5 mV | 2.97 mV (ff_hot cext=0 vhold=1.0) | 2.66 mV (ff_hot cext=0 vhold=1.0) | met |
| uvlo_hold_vout_end | 0.873-0.927 V | 0.9051 V (ss_cold cext=100p vhold=1.0) | 0.9051 V (ss_cold cext=0 vhold=1.2) | met |
| pg_delay_margin | >= 0 ms | 0.1652 ms (ss_cold) | 0.1931 ms (ss_cold) | met |
| pg_vout_at_rise | >= 0.81 V | 0.8988 V (ss_cold cext=0) | 13.92 mV (ss_cold cext=0) | **missed** |
| pg_ramp_vout_at_rise | >= 0.81 V | 0.8933 V (ss_cold cext=100p) | 0.8956 V (ss_cold cext=100p) | met |
| pg_ramp_rises | <= 1 | 1 (tt cext=100p) | 1 (tt cext=100p) | met |
| pg_ramp_rdy_low | <= 0 | 0 (tt cext=100p) | 0 (tt cext=100p) | met |
| pg_ramp_rises_min | >= 1 | 1 (ff_hot cext=0) | 1 (ff_hot cext=0) | met |
| pg_rises_per_enable | <= 1 | 1 (tt cext=100p) | 2 (ss_cold cext=100p) | **missed** |
| pg_rises_long_enable | >= 1 | 1 (ff_hot cext=0) | 1 (ff_hot cext=0) | met |
| pg_low_while_off | <= 0 | 0 (tt cext=100p) | 0 (tt cext=100p) | met |
| pg_dist_vout_at_rise | >= 0.81 V | 0.8573 V (tt) | 0.8645 V (ff_hot) | met |
| pg_hold_load_pulse | <= 0 | 0 (tt) | 0 (tt) | met |
| pg_hold_load_pulse_hot | <= 0 | 0 (tt temp=70) | 0 (tt temp=70) | met |
| pg_falls_when_low | 0.65-0.765 V | 0.7355 V (ss_cold) | 0.7279 V (ss_cold) | met |
| pg_rises_after_low | >= 0.81 V | 0.8573 V (tt) | 0.8645 V (ff_hot) | met |
| vout_max_wakeup | <= 0.927 V | 0.9091 V (ss_cold iload=0) | 0.9089 V (ss_cold iload=0) | met |
| vout_max_startup | <= 0.927 V | 0.9073 V (ss_cold ramp=10m) | 0.9076 V (tt ramp=10m) | met |
| iq_enabled_budget | <= 200 nA | 196.7 nA (tt) | 196.8 nA (tt) | met |
| vout_off | <= 0.05 V | 8.59 mV (ff_hot) | 9.10 mV (ff_hot) | met |
| bgr_startup_samples | 0.45-0.55 V | 0.4861 V (ff_hot ramp=10m sample 5) | 0.4813 V (ff_hot ramp=10m sample 2) | met |
| mirror_headroom_startup | >= 100 mV | 252 mV (ss_cold ramp=10m) | 252 mV (ss_cold ramp=10m) | met |
| reenable_vref | >= 0.45 V | 0.4967 V (ff_hot) | 0.4967 V (ff_hot) | met |
| reenable_vref_high | <= 0.55 V | 0.5004 V (ss_cold) | 0.5004 V (ss_cold) | met |
| reenable_vout | >= 0.873 V | 0.8960 V (ff_hot) | 0.8959 V (ff_hot) | met |
| reenable_vout_high | <= 0.927 V | 0.9047 V (ss_cold) | 0.9046 V (ss_cold) | met |
| bgr_mm_vref_sigma | <= 0.0044 V | 4.68 mV (tt, 30 samples) | 5.05 mV (tt, 30 samples) | printed (stretch), missed |
| bgr_mm_p2p1_sigma | <= 0.45 % | 0.454 % (tt, 30 samples) | 0.353 % (tt, 30 samples) | met |
| bgr_mm_p3p1_sigma | <= 0.45 % | 0.3701 % (tt, 30 samples) | 0.4404 % (tt, 30 samples) | met |
| vin_min | <= 1.5 V | 1.3292 V (ff_hot) | 1.3285 V (ff_hot) | met |
| kick_off | <= 20 pA | 1.537 pA (ff_hot temp=70 vdd=1.95) | 1.537 pA (ff_hot temp=70 vdd=1.95) | met |
| kick_vref_shift | <= 0.3 mV | 0.049 mV (ss_cold vdd=1.95) | 0.049 mV (ss_cold vdd=1.95) | met |
| bgr_amp_tail | 5-20 nA | 8.553 nA (ss_cold) | 8.553 nA (ss_cold) | met |
| mirror_headroom | >= 100 mV | 252 mV (ss_cold) | 252 mV (ss_cold) | met |
| line_step_vout_min | >= 0.81 V | 0.8883 V (ff_hot cext=100p iload=1u) | 0.8856 V (ff_hot cext=0 iload=1u) | met |
| line_step_vout_max | <= 0.99 V | 0.9204 V (ss_cold cext=0 iload=1u) | 0.9153 V (ss_cold cext=0 iload=1u) | met |
| line_ramp_error | <= 3 % | 0.8536 % (ss_cold cext=100p iload=0) | 1.041 % (ss_cold cext=100p iload=0) | met |
| line_pg_hold | <= 0 | 0 (tt cext=100p iload=1u) | 0 (tt cext=100p iload=1u) | met |
| brownout_peak | <= 0.99 V | 0.9106 V (tt cext=0 vdip=1.4) | 0.9131 V (ff_hot cext=0 vdip=1.4) | met |
| brownout_pg_bad | <= 50 us | 11.43 us (ss_cold cext=0 vdip=0.8) | 34.64 us (ss_cold cext=0 vdip=0.8) | met |
| short_current | <= 50 uA | 6.854 uA (ss_cold cext=100p) | 6.999 uA (ss_cold cext=100p) | met |
| short_peak | <= 0.99 V | 0.9075 V (ss_cold cext=0) | 0.9075 V (ss_cold cext=0) | met |
| short_pg_bad | <= 50 us | 47.53 us (ss_cold cext=100p) | 62.63 us (ss_cold cext=0) | **missed** |
| load_step_vout_min | >= 0.855 V | 0.8364 V (ff_hot cext=0) | 0.8343 V (ff_hot cext=0) | **missed** |
| load_step_vout_max | <= 0.945 V | 0.9867 V (ss_cold cext=0) | 0.9900 V (ss_cold cext=0) | **missed** |
| load_step_pg_hold | <= 0 | 0 (tt cext=100p) | 0 (tt cext=100p) | met |
| vout_max_powerdown | <= 0.927 V | 0.9060 V (ss_cold cext=0) | 0.9061 V (ss_cold cext=0) | met |
| pg_threshold_rise | >= 0.81 V | 0.8471 V (ff_hot cext=0) | 0.8505 V (ff_hot cext=0) | met |
| pg_threshold_fall | <= 0.765 V | 0.7327 V (ss_cold cext=100p) | 0.7237 V (ss_cold cext=0) | met |
| pg_threshold_rise_mismatch | >= 0.81 V | 0.8259 V (tt, 30 samples) | 0.8236 V (tt, 30 samples) | met |
| pg_threshold_fall_mismatch | <= 0.765 V | 0.7501 V (tt, 30 samples) | 0.7444 V (tt, 30 samples) | met |
| pg_threshold_rise_mismatch_corners | >= 0.81 V | 0.8218 V (ff_hot, 30 samples) | 0.3560 V (ff_hot, 30 samples) | **missed** |
| pg_threshold_fall_mismatch_corners | <= 0.765 V | 0.7611 V (ss_cold, 30 samples) | 581056.1817 V (ff_hot, 30 samples) | **missed** |

Run fe48beb ended SIGNOFF FAIL on stavreg (spec 59 of 66): besides the two load-step rows (D7),
short_pg_bad, pg_vout_at_rise, pg_rises_per_enable and the two pg_threshold_*_mismatch_corners
rows moved out of their limits with the drawn cells. Each now stands in signoff/pending with its
figure and reason (docs/review.md, "The rest of the IP drawn"); with the same figures the run
ends SIGNOFF OPEN, and the final commit's own CI run is named in the closing note of its issue.
Every locked row is met on the extracted cells. The iq bench prints each block's share at tt
(bgr 79.9 nA, ldo with its divider 91.8 nA, uvlo 15.4 nA, pg_comp 9.7 nA in run 503b1ea).

Planted faults, each caught in run fe48beb: rdy_polarity (R9, caught by vout_off),
start_enable_polarity and start_enable_polarity_ac (R10, caught by function and psrr_dc),
pg_delay_cap (R7: pg_comp's delay capacitor drawn 5 x 5 um instead of 15 x 15 um in the layout
script, caught by pg_delay_margin); in the cells' own configurations, q2_emitter_open (bgr_core:
one Q2 unit's emitter left off VQ2) and en_buf_uvok_gate (en_buf: MN6's gate dropped to ENI's
track instead of UV_OK's), both caught by LVS. Each drawn cell's configuration ended SIGNOFF PASS
in that run:

| cell | area (CELL.area_um2) | block row | worst in run fe48beb |
|---|---|---|---|
| bgr_core | 112,916 um2 | core_vref_balanced, 0.485-0.515 V | 0.5023 V |
| bgr_amp | 25,165 um2 | amp_gain >= 40 dB | 44.42 dB |
| bgr_startup | 37,516 um2 | kick_released <= 20 pA | 1.26 pA |
| en_buf | 853 um2 | en_threshold, 0.3-0.7 of VIN | 0.405 (ss_cold) |
| ldo_ea | 57,769 um2 | ea_gain >= 40 dB | 44.43 dB (ff_hot) |
| ldo_pass | 14,082 um2 | pass_drive >= 2.1 uA, GATE 1 V below VIN | 19.07 uA (ss_cold) |
| ldo_div | 5,897 um2 | div_ratio <= 0.2 % | 0.034 % |
| cout_mos | 17,070 um2 | cout_cap 90-110 pF at 0.9 V | 100.86 pF (ss_cold) |
| pg_comp | 17,337 um2 | pg_rise_offset, -3 to 14.9 mV | 1.34 mV (ss_cold) |
| uvlo | 68,903 um2 | uvlo_rise_vin, 1.35-1.5 V | 1.4004 V (ss_cold) |
| **total** | **357,508 um2** | | |

**Only SIGNOFF PASS is signed off.** With the pending rows above, stavreg ends SIGNOFF OPEN.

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

With all ten cells drawn, `bash .ci/run` on a clean clone of fe48beb (`env -i`, empty HOME,
CI=true, 8 cores) took 62 min 28 s, more than twice the 30 min aim (signoff/pending, ci-time):
signoff's spec check took 3048 s. Each run takes about 2.5 times as long on the extracted cells,
read from that run's folders (function 34 s, regulation 67 s, startup 51 s, ldo_loop 77 s, iq 92
s, wakeup 119 s a run). The extracted netlists hold 286 res_xhigh_po devices against 142 before,
since ldo_div's 78 units, uvlo's 37 bars and RF's 35 strips are separate devices, and about 370
MOS devices against 240 (the fingers of cout_mos, ldo_pass and ldo_ea's pair). The next step is
to draw RF, uvlo's divider and the divider's runs between taps as the kit's serpentines, one
device each as in bgr_startup. The table below is from the runs before this step.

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

signoff/pending, printed by CI, lists what is not met or not built. With all cells drawn: PG's
fall after the short (short_pg_bad, 54.1-62.6 us against 50 us, three layout attempts), a PG
glitch to half of VIN on a 1 us VIN return from 0 V at ss_cold (pg_vout_at_rise,
pg_rises_per_enable), one ff_hot mismatch sample just outside pg_thr's liveness window (the
pg_threshold_*_mismatch_corners rows), CI's time (62 min 28 s), and the crossings not yet rerun
on the extracted cells. From the earlier reviews: the 1 uA load step (D7, 0.834-0.990 V against
0.855-0.945 V; three attempts recorded) and PG's fall after the short at one crossing. Older
observations with no row: kickback onto VREF through pg_comp's pair. Every locked row is met.
docs/review.md has the state of each review finding.
