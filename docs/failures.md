# Design failures met on the way

Each entry: what failed, in which run, its cause and the fix. Scratch runs were plain ngspice on
the sign-off tool's corner headers (tt, ss_cold, ff_hot) with its .spiceinit; later entries name
the sign-off bench.

## Bandgap

1. **Bandgap loop margin 29 degrees.** Scratch loop run (Tian injection at VG), tt: DC gain 35 dB,
   crossover 4.6 kHz, phase -150.6 degrees. Cause: the only capacitance on VG was the mirror's gate
   capacitance, so the poles at VG and at VB (14 MOhm with the pnp array and the amplifier's gate)
   sat within a decade. Fix: 5 pF cap_mim_m3_1 from VG to VIN (CVG in bgr_core): crossover 1.2 kHz,
   margin 80 degrees at tt, ss_cold and ff_hot.
2. **Start-up detector drew 43 nA at ff_hot.** Scratch current split per block, ff_hot: bgr_startup
   took 43 nA in regulation. Cause: the detector node sits at I*RD, about 1 V, so the first
   inverter's standard PMOS had 0.97 V of gate drive at 1.95 V and 70 C. Fix: the detector copy P7
   is two units (20 nA) into a 52 MOhm RD, and the inverter's PMOS is two hvt devices of 20 um in
   series: 3.7 nA at ff_hot, pA at ss_cold.
3. **Branch current 30 % below plan.** Scratch tt run: VREF 0.45 V, about 7 nA a branch with the
   resistors drawn from 2 kOhm/sq at W = 0.35 um. Cause: the kit's res_xhigh_po narrows the body
   (effective width about 0.27 um at W = 0.35 um: 7.38 kOhm/um, not 5.71). Fix: every core length
   scaled by 0.7, then R2/R1 and R3 trimmed on the corrected temperature run (R2 16.79 mm, R3 6.71 mm).
4. **The plan's off-state pull-up on VG had the wrong signal.** The architecture gives bgr_core the
   port EN_B to pull VG to VIN; a PMOS on EN_B is off exactly when it must be on, and an NMOS on EN_B
   stops a threshold below VIN, leaving the mirror half on (the R9 kind of slip). Fix: bgr_core
   takes ENI and pulls VG up with a PMOS (PEN).

5. **Kick too strong: VREF overshot to 0.8 V on the 1 us ramp.** startup bench, tt, ramp 1 us: the
   kick (0.42/1) pulled VG 1 V down in 2 us, the core ran at microamps and bgr_amp (tens of nA into
   CVG) took 0.6 ms to bring VG back; VOUT followed VREF to 1.19 V. Fix: the kick is 0.42/8
   (VREF peak 0.59-0.86 V over the corners) and REF_OK waits 0.3 ms after the current is seen
   (RDL, CDL in bgr_startup), so the regulator is released on a settled reference: VOUT peak
   0.88-0.90 V on the 1 us ramp at the three corners.
6. **REF_OK rose at VIN = 0.8 V on the 10 ms ramp.** startup bench, tt, ramp 10 ms: the detector's
   hvt pull-up cannot conduct below about 1 V, so X floated low and REF_OK came up while VREF was
   0.1 V. Fix: CX, 0.2 pF from VIN to X, carries X up with the ramp until the hvt device conducts.
7. **VOUT followed a slow VIN ramp to 1.23 V.** startup bench, tt and ff_hot, ramp 10 ms (seen once
   the benches had a real load, entry 9): ldo_ea's standard-Vt mirror starved below VIN = 1.2 V,
   GATE stayed near 0.2 V and the pass device ran fully on. Fix: the mirror (MP1, MP2) is
   pfet_01v8_lvt. Peak then 0.922-0.927 V: see entry 8.
8. **Ramp tracking error 31 mV.** startup bench, ss_cold, ramp 10 ms: while VIN rises GATE must rise
   with it, and Cc (GATE to VOUT) draws Cc dVIN/dt = 2.7 nA that only ldo_ea's input error can
   supply: 16 mV at FB, VOUT 0.927 V (a capacitor from VIN to GATE does nothing here: VIN - GATE
   does not move). Fix: a feed-forward mirror in ldo_ea: 13 pF of MIM from F to GND draws the
   same current through the diode MF, and MFO copies it into GATE; peak 0.90-0.91 V (0.911 V worst in the last whole run). First
   built with MOS capacitors and lvt MF, MFO: VOUT moved 5 mV at ff_hot. MIM capacitors alone did
   not move it; standard-Vt MF, MFO did (the unbiased lvt pair leaked about 0.5 nA into GATE).
9. **Ideal current-sink loads.** With an ideal 1 uA sink, VOUT went to -3 V before the regulator
   started (startup bench), and the loop benches found an operating point at VOUT = -4.5 V
   (ldo_loop, tt, 1 uA). The load is now a bench current that falls to zero below about 50 mV of
   VOUT, as a real load does.
10. **Systematic offset of the lvt mirror.** With the lvt load, ldo_ea's diode node sits 0.3 V above
    GATE and its output current runs high: -3.9 mV at FB, VOUT 0.893 V at tt. A longer input pair
    (160/6 for 80/3) moved it by under 1 mV. Fix: the divider's FB tap is set for it
    (FB/VOUT = 0.5512): VOUT 0.900 V at tt.
11. **0.42/20 nfet_01v8 stalls ngspice at ss_cold.** startup and function benches: "timestep too
    small" at the first time point (named at the pnp Q1) whenever a 0.42 x 20 um nfet_01v8 was in
    the circuit (first the kick, then the delay's inverter); 0.42 x 8 runs. The long devices are
    stacks of 8 um devices.

12. **The ramp feed-forward's own node stalled ngspice and cost current.** regulation bench,
    ff_hot at 0 C, 1.5 V: with no current through MF, its node F floated in the off state and the
    transient stalled at time steps of 1e-18 s. A 0.5 nA bias on F (tried first) made F settle over
    15 ms, slowing the wake-up to 9.5 ms, and moved VOUT by 9 mV under load at ff_hot. A clamp of F
    to GND while RDY is low (MFC) fixed the stall but made a path VIN - MF - MFC - GND: 166 nA off
    at ff_hot (iq). Fix: MFC pulls F low and MFS cuts MF off VIN while RDY is low; F is
    recharged in microseconds when RDY rises. Also tried: ngspice's rshunt = 1e12, which removed
    the stall but gave false states (VOUT = VIN, VREF = -1 V, a dead sample); dropped.
13. **False operating points with EN low.** regulation bench, ss_cold, 0 C, 1.95 V: the operating
    point put VOUT at -244 V (res_xhigh_po's false solutions). Fix: every transient bench starts
    from a discharged power-up (the supply ramps from 0 V in 10 us, `uic`); the AC benches give
    a .nodeset and check the point found.
14. **The regulator started on an overshooting reference at ff_hot.** wakeup, ff_hot, no load:
    VOUT 0.935 V. The kick (0.42/8) still pulled VG a volt down in the 13 us the detector needs,
    VREF went to 0.86 V, and REF_OK's delay is only about 90 us at ff_hot. Fix: RK, 10 MOhm in
    series with the kick: VREF peak 0.50-0.52 V at every corner and ramp, VOUT peak 0.911 V.
15. **PG pulsed during a 1 us power-up.** pg_seq, ss_cold: PG rose at VOUT = 0.017 V while VIN came
    up from 0 V: the NAND driving the output stage cannot conduct under about 0.8 V, so PGB stayed
    low while the output PMOS began to conduct. Fix: CPGB, 0.2 pF from VIN to PGB. Left after the
    fix: nodes hold about 0.3 V of charge after a power cycle, seen as "high" against VIN/2 while
    VIN is 0.5 V; the measurement now calls every level low under 0.7 V of supply.

## Regulator transients (review of the first circuit, C1-C5)

16. **VOUT left its window on 10 us line steps.** line_step, tt, 1 uA, 200 pF, first circuit:
    VOUT 0.578 V after 1.95 -> 1.5 V and 1.041 V after 1.5 -> 1.95 V, PG low. Cause: Cc tied GATE
    to VOUT, so GATE moved only at ldo_ea's 40 nA / 15 pF; the MF/MFO feed-forward acted on rising
    VIN only. Fix: cascode (Ahuja) compensation: MC1/MC2 cascode the pair's drains and Cc returns
    to CX, the source of MC1, so GATE carries no Miller charge and its own capacitance (mostly to
    VIN) carries it with VIN both ways; the feed-forward was removed. Same bench: 0.893-0.914 V.
17. **Rz with the cascode: three 0 dB crossings.** ldo_loop, tt, from a settled state: with the
    4 MOhm Rz kept in series with Cc the loop peaked at -2.9 dB near 17 kHz and crossed 0 dB three
    times (1.0, 12.8, 16.7 kHz). Rz raised the impedance in the Cc branch above 1/gm of the
    cascode. Fix: Rz removed (the cascode leaves no right-half-plane zero): 87.8 deg, one crossing.
18. **A local loop peaked at +17 dB near 100 kHz.** ldo_loop, ss_cold, 1 uA, 100 pF, from a
    settled state: the loop Cc - CX - MC1 - GATE - pass - VOUT - Cc had its crossover near the pole
    of CX (gm of MC1 at 20 nA over about 0.1 pF), with only GATE's 0.8 pF against it. Fix: CG,
    2 pF MIM from GATE to VIN, which slows that loop below the CX pole: the peak fell to -16 dB or
    lower at every corner and load, main margins 76.7-88.7 deg.
19. **The lock-out failed open at VIN = 0.8 V.** brownout, ff_hot, dip to 0.8 V: PG stayed high
    for 1.99 ms with VOUT at 0.55 V. The first uvlo comparator took its tail from a copy of the
    core current, which vanished at 0.8 V; the pair then pulled OA low ("good"), and REF_OK stayed
    high. Fix: the comparator is biased from VIN through 100 MOhm into a diode (4-14 nA over
    0.8-1.95 V) and its load is lvt, so it still sees TAP < VREF at 0.8 V: pg_bad_us 0 (ff_hot)
    and 19 us (ss_cold).
20. **The short drew milliamps and the return from a dip overshot.** short and brownout, tt,
    first circuit: 8.2 mA through the 1 ohm short; VOUT 1.035 V after a dip to 1.0 V (PG high at
    0.73 V during it). Fix: a current limit in ldo_ea (MSN senses 1/1000 of the pass current;
    above 10 nA the excess is turned round by MYD/MY/MPD and MPU lifts GATE), and uvlo drops RDY
    below 1.32 V so recovery runs through the soft start: 7.0-7.5 uA during the short, peaks
    at the regulated value.
21. **PG's points missed under mismatch (attempt 1 of the C5 row).** pg_thr, tt, 30 samples:
    rising point mean - 3 sigma 0.7875 V (row: >= 0.81 V), falling point mean + 3 sigma 0.7730 V
    (must stay <= 0.765 V); sigma 9-10 mV of VOUT, twice the 4.3 mV of the block run, because the
    whole-circuit run adds the reference's own mismatch to pg_comp's. Cause: with PGS = VOUT x
    0.5/0.81 and k = 2 the points sat at 0.815 and 0.745 V, 70 mV apart, where 6 sigma each side
    needs about 110 mV.
22. **Attempt 2: k = 4, PGS tap for 0.835 V.** pg_thr, nominal only: 0.841 / 0.739 V at tt
    (0.844 / 0.749 V at ss_cold); with sigma 9.5 mV the falling point would sit about 0.768 V at
    mean + 3 sigma. Not enough gap.
23. **Attempt 3: k = 5, PGS tap for 0.84 V (met).** pg_thr, tt, 30 samples: rising point
    mean - 3 sigma 0.8169 V, falling point mean + 3 sigma 0.7620 V; nominal 0.846 / 0.733 V.
24. **pg_seq's 100 ms ramp took 150 s at ss_cold, and larger steps broke the run.** Its 5 us
    output step also capped ngspice's internal step (tmax defaults to the smaller of tstep and a
    fiftieth of the run). tmax 20 us halved the time with equal figures at ss_cold, 100 pF, but at
    ff_hot with 200 pF VOUT went to 2.35 V (above VIN) after the re-enable at 12.3 ms and to -57 V
    later: a false solution, not the circuit, and PG never rose again (pg_rises_long_min 0);
    50 us gave VOUT -0.83 V at a PG edge at ss_cold. Fix: pg_seq keeps 5 us steps and ends with
    the 100 us ramp (77 ms); the 100 ms ramp is its own bench, pg_ramp, whose only events are the
    ramp, the soft start and PG's delay, at tmax 20 us.
25. **The AC benches' operating points are false with the new cells.** ldo_loop, psrr and
    bgr_loop, most corners:
    the four-node .nodeset lands on VOUT = 0 V with ldo_ea's tail node at -0.98 V (a false
    solution of res_xhigh_po); bgr_loop finds VREF at 0.01-0.12 V. The figures in the report
    (ldo 76.7-88.7 deg, rejection 65.6-70.1 dB, bandgap 79.4-80.1 deg) come from a scratch run of the same deck
    with .nodeset lines written (wrnodev) from an 8 ms transient of that deck. Fix (on main): the
    three decks take their operating point from ngspice's transient operating point (`optran 0 0
    0 20u 15m 0`: 15 ms from every node at 0 V, the sources at full value), with no .nodeset; at
    tt, ss_cold and ff_hot on the merged circuit: 76.8-88.8 deg, 58.4-62.0 dB, 81.8-83.8 deg.

26. **A resistor-fed tail left the lock-out dead.** iq and brownout, tt, ff_hot, ss_cold, scratch
    change to save the bias diode's 13 nA: the 100 MOhm chain was tied from VIN into the pair's
    common source, but an NMOS pair needs its tail current drawn to ground; the common source sat
    at 1.37 V, both pair devices were off, UV_OK stayed low and the regulator never started.
    Reverted to the diode and its 1:1 tail copy.

## From the block designs (first cuts)

- ldo_pass: xschem exited 10 on the netlist: the symbol's VOUT pin was `out` and the schematic's
  `iopin`; they now agree.
- ldo: start-up at ss_cold took 2.4-2.8 ms with Cc = 29 pF (slew of 1.6 V at 40 nA plus the loop's
  settling); Cc = 14.9 pF with Rz = 4 MOhm doubles the crossover with 61 degrees or more: 1.9 ms.
- ldo_ea: systematic offset of 3.1 mV at FB with an 80/1.5 pair (gds 5 nS, gain about 100); 80/3.
- ldo benches: a DC sweep found non-physical operating points (VOUT = 1.8 V at tt, 1 uA); line
  regulation is taken from a slow transient and every operating point is printed and checked.
- pg_comp: PG chattered at each edge when the hysteresis switched a device at the tail (the gate
  edge kicked the tail and INN by 30 mV): the hysteresis current is now added at the output node.
- pg_comp: at nanoamps W ratios across model bins do not hold (W = 3.6 against 2 mirrored 1.22x,
  not 1.8x): every copy is whole units of one W.
- pg_comp: a 20 ns EN glitch left the delay capacitor partly reset and PG rose twice: a local RDY
  buffer drives a 6/0.5 reset device and MDR holds DLY low while RDY is low.
- pg_comp: +2.4 mV systematic offset (second stage tripping away from the first stage's balance)
  and 7 mV of ramp lag (an L = 8 inverter on the first-stage output): a second stage loaded by a
  copy of the first stage's current, with a 0.42/2 gate.
- pfet_01v8 at L = 40 has no model ('could not find a valid modelname'): two L = 20 in series.

## Layout of bgr_core

27. **Two mirror dummies read as one extra pfet_01v8_lvt in LVS.** `signoff extract
    signoff/bgr_core.toml bgr_core`: 8 pfet_01v8_lvt in the layout, 7 in the schematic. Cause: the
    dummies had source and drain on VIN but their gates on the VG line, so they were not shorted
    dummies and were kept. Fix: the VG line stops at P7A and P7B; each dummy's gate is tied to
    the VIN ring.
28. **CVG's top plates floated.** Same LVS run: two unmatched nets, each with one cap_mim_m3_1 top
    plate. Cause: the script placed its m4 joins from the origin of a single generated capacitor,
    but the 2 x 2 array's origin lies 0.6 um from where that rule puts it. Fix: the origin is
    taken from the array's own metal3 edge. The generator draws cap_mim_m3_1 up to 30 x 30 um,
    so CVG (50 x 50 um) became four 25 x 25 um units, in the schematic too.
29. **Metal3 under its minimum area.** `signoff run signoff/bgr_core.toml --only drc`: 15 met3.6
    faults in Magic, 5 m3.6 in KLayout, at lone via2 pads (0.4 x 0.4 um) and at the one-ended
    band lines of the bias outputs. Fix: via2 pads 0.4 x 0.62 um, band lines at least 1 um long.
30. **Script procs hid Magic's commands.** The layout script's procs `port` and `drop` replaced
    Magic's own (`Usage: drop layers`, and the port labels were never made). Fix: renamed
    `pin` and `sink`.
31. **The unit resistor more than doubles the whole-circuit run time.** function bench, ss_cold,
    alone on one core: 9.9 s with the eleven long resistors, 19.6 s with 92 unit segments of
    658 um (schematic), 26.1 s with the final 97 on the extracted core. R3/R1 = 5.1 fixes the
    count: with R1 = 2 units, R3 = 10 units and five in parallel; a longer unit leaves R3/R1 2 %
    off (5.0), which moves VREF by 10 mV. Kept.
32. **The spread's stretch row missed with three-unit mirror resistors.** vref_temp, 20 samples a
    corner, extracted core: 1.571 mV at ss_cold (sample 14), over the 1.5 mV stretch (binding
    4 mV met); the long-resistor schematic gave 1.16 mV. Cause: RS1-RS6 of 3 units (14.6 MOhm)
    left I*Rs at 0.146 V, under the planned 0.15-0.2 V, so the mirror's mismatch and its 1/T
    slope grew. Fix: 4 units (19.4 MOhm, about 0.19 V) and RS7 of 2: worst 1.067 mV on the final
    layout (ss_cold, sample 14), at the cost of 44 mV of mirror headroom at ss_cold (252 mV left,
    row limit 100 mV).

## Benches (tool pitfalls that cost a run)

- A `meas` result named like a node (`meas tran vref ...`) shadows v(vref) in later `wrdata`, so
  the node looked frozen through a transient. Measure names are now never node names.
- In an ngspice control block `>` and `<` are redirections (a stray file `0.1)` was written):
  comparisons use `gt`, `lt`; `c` is the speed of light, so no vector is named `c`.
- After `reset`, the deck's `.temp` comes back: `option temp=...` must follow `reset`.
- In a control block, `meas ... find par('v(a)-v(b)')` is refused ("no such vector"): the
  difference is made with `let` first.
- A flag made with `let` in the operating-point plot is gone after `ac` (a new plot): it is kept
  with `set`.
- Two `signoff sim` runs of one bench at once collide in build/signoff: each takes its own --out.
- pg_dist: a 100 ohm pull-down could not pull VOUT down: the pass device supplies milliamps. The
  bench forces VOUT through 1 ohm, with 1 ohm of supply wiring so that VIN stays in range.
- measure: a loop case with a resonance at 20 kHz had one crossing, not three (moved to 100 kHz);
  a wrong scale was reported as a missing column (checks reordered); `expr` read `010` as octal
  (fields are read with `scan %g`).

## Layout (bgr_amp, bgr_startup)

33. **Ports not found by LVS.** `signoff extract signoff/bgr_amp.toml bgr_amp`: 17 nets in the
    layout, 11 in the schematic, each port lacking its devices. Cause: the port labels sat at a
    fixed x left of the channel, off the ends of their metal3 tracks, so they labelled nothing.
    Fix: each label sits on its own track's end.
34. **X shorted to ground in bgr_startup.** `signoff extract signoff/bgr_startup.toml bgr_startup`:
    net X missing, its devices on GND. Cause: the substrate tie along the n-channel row dropped to
    the ground track at the row's first x, where N1's drain drops to X. Fix: the tie's drop sits
    past the row's end.
35. **bgr_startup DRC: capm.11 and LU.2.** Magic's full rules: 12 errors where the metal3 island
    of CX's top-plate contact sat 0.9 um from the MIM (1.34 um needed; it is now 1.7 um away),
    and 32 where the small n-channel devices and the delay capacitor lay over 15 um from a p-tap
    (the outer ring was 16 um away). Fix: substrate ties along the row and under the capacitor.
36. **REF_OK's rise read at 9 ns.** bgr_startup_kick, tt, schematic: with `uic` and the supply
    already up at t = 0, REF_OK flicked high before DLB rose, and `rise=1` took that. Fix: the
    supply ramps from 0 V in 1 us (the power-up state) and the rise is searched after IB_DET's
    current arrives (`td=50u`); the run also checks that REF_OK stayed low before it.
37. **Device probes break on the drawn cells.** `signoff sim signoff/stavreg.toml bgr_loop`, tt,
    with the layout keys: "no such device or model name m.xdut.xbgr.xamp.xm5...": bgr_amp's tail
    is now two fingers (M5A, M5B), and an extracted netlist renumbers its devices anyway. The same
    holds for regulation's probe of the kick NK in bgr_startup. Fix (proposed for those benches,
    tried in a scratch copy of bgr_loop): the tail from the drop on RL1 and RL2, read against a
    reference res_xhigh_po of their length in the bench; the kick's release is checked on the
    drawn block by bgr_startup_kick.
38. **Fingers that changed the amplifier.** bgr_amp_gain, tt, schematic: with M1 and M2 as four
    4/16 fingers a side the gain fell from 45.0 to 42.9 dB, and the bandgap loop's DC gain from
    35.2 to 33.1 dB (32.4 dB at ss_cold, near the bench's 30 dB guard); with M3 and M4 as two 1/20
    fingers DIO moved 13 mV and VREF 0.4 mV (bgr_loop, tt). Cause: the kit's narrow-width model
    bins at nanoamps (as in pg_comp's mirrors). Fix: two 8/16 fingers a side (45.2 dB) and single
    2/20 load gates; VREF in the loop is then 0.49999 V against 0.49997 V before the split.
39. **Unit segments doubled the whole circuit's run time.** function, ss_cold, timed alone:
    9.0 s with the first cut, 17.0 s with both cells extracted (bgr_startup's three resistors as
    22 separate strips, bgr_amp's two as 16), 14.0 s with the segmented schematics alone. Cause:
    each res_xhigh_po instance is a behavioural body with its heads. Fix: bgr_startup's RD, RDL
    and RK, which need no matching, are serpentines drawn by the kit's generator (one device each,
    its strip length set so that the extracted length equals the schematic's): 13.3 s. bgr_amp keeps
    its 16 separate segments, which its interdigitation needs.

## Whole-circuit runs (corners, crossings, samples)

40. **A Newton operating point blew up in one vref_temp sample.** Whole `signoff run`, vref_temp,
    tt, sample 20, with the drawn amplifier and start-up: "Error: 4.1687e+196, 2 out of range for
    ^" inside a res_xhigh_po body; the run gave no value. Cause: each temperature's `tran` began
    from a Newton operating point, which res_xhigh_po can send to a false solution (C4). Fix: each
    temperature starts from a power-up (`tran 20u 4m uic`); the spread at tt and ss_cold agrees
    with the old figures within 1 uV, and the 20 samples at tt all pass (worst 1.225 mV).
41. **Headroom read as met on a dead core.** `make r10` (every bench at tt on a copy whose start-up
    is held off): the function bench printed mirror_vsd_min_mv = 1365 mV with VREF at 0.1 mV, and
    the kick's current read 0.2 pA, both passing their rows. Cause: neither figure was gated by
    the bench's own alive check. Fix: both print a failing value (0 mV, 1e6 pA) unless VREF is
    0.45-0.55 V, and the re-enable bench's upper figures read 1000 on a dead reading.


## Large-signal recovery (a released short, a start from 0 V)

42. **VOUT collapses after a short is released, and rings during wake-up.** short at sf_27
    (make crossings' corner), cext = 0, rerun by hand from its run folder with GATE, CX, FB and the
    limit's nodes written, 1 us steps: after the release VOUT rises under the current limit at
    about 30 mV/us to 1.17 V, falls to 0.07 V and rises again (three cycles in 0.5 ms), with PG
    high while VOUT falls through 0.9-0.2 V. wakeup at tt, 1 uA, 200 pF, same way: VOUT 0.67 ->
    0.37 -> 0.68 V in the first 0.5 ms (pending wakeup-ringing). Cause: Cc (14.9 pF, VOUT to CX)
    holds about +0.5 V in regulation; a short or a start from 0 V leaves it near -0.4 V, so when
    VOUT rises again Cc drives CX up with it (CX 0.37 -> 1.43 V at sf_27, 0.41 -> 0.83 V in the
    tt wake-up). CX above IB - Vt turns the GATE-side cascode MC1 off: nothing pulls GATE down,
    GATE rises to VIN, and VOUT falls at the load's rate while M1's 40 nA needs 100-300 us to take
    the charge (about 13 pC) off CX. FB also lags VOUT by about 10 us (4.5 MOhm divider source,
    about 2 pF at ldo_ea's FB input), and VREF moves +25 mV while CX swings (M1's gate capacitance
    on the 50 MOhm reference node).
43. **Attempt 1 (run, not kept): a feed-forward capacitor on the divider and an ideal CX clamp.**
    Same sf_27 run, edited netlist: 3 pF from VOUT to FB alone brought the peak to 0.99 V but not
    the collapse (0.09 V); 2 pF on VREF alone changed nothing (1.166 V); a behavioural sink on CX,
    2 uA x (1 + tanh((CX - IBM - 60 mV)/15 mV))/2, with the 3 pF gave a 0.972 V peak and no
    collapse (0.889 V least after it), and the tt wake-up rose without the dip. A behavioural
    element is not a circuit: this only showed where the charge has to go.
44. **Attempt 2 (run, not kept): a replica catch on CX.** A copy of MC1 (gate IB, source CX) with
    a 2 nA PMOS load, its twin on the FB side (so that the pair stays balanced), a source
    follower and a 0.42/4 sink from CX: the tt wake-up rose without the dip, but at sf_27 the catch
    chattered (CX 0.31-0.53 V, its gate swinging rail to rail) and each time it pulled CX below
    its working level MC1 pulled GATE down: peak 1.17 V with the 3 pF, 1.39 V without it; with
    1 nA and a 0.42/16 sink, 1.79 V. Any current taken from CX below MC1's cut-off is taken from
    GATE; a catch must absorb only Cc's surplus and never pull CX under that point.
45. **Attempt 3 (kept): a linear catch above a replica level.** ldo_ea: MCR, a copy of MC1 run
    at 2 nA, sets R, the CX level at which MC1 is nearly cut off (60-80 mV above CX in
    regulation); a 10 nA pair (gates CX and R, so nothing is taken from CX in regulation) steers
    its CX-side current x5 against a 25 nA threshold, and the excess x40 sinks up to 1 uA from CX:
    CX is held near R while Cc's charge drains, and never below it. Runs (signoff sim, schematic
    regulator, extracted bandgap): wakeup at tt 1.70 -> 1.12 ms with no dip (VOUT 0.675 -> 0.682
    -> 0.733 V where it fell to 0.37 V); short at sf_27 1.167 -> 1.154 V peak, PG bad 245 -> 159
    us; at ss_hot_low 1.091 -> 1.077 V, 122 -> 47 us; at tt 0.901 V; ldo_loop at tt 79.5-88.3 deg;
    iq at tt 227.6 -> 245.5 nA (the catch's 18 nA). The peak after a release at sf_27 and
    ss_hot_low stays over 0.99 V: FB lags VOUT by about 10 us and the limit's 8.7-9.5 uA carries
    VOUT on meanwhile.
    With 2.9 pF (CFF, 38x38 um2 MIM) from VOUT to FB as well the peak was 0.967 V at sf_27 (PG bad
    42 us) and 0.932 V at ss_hot_low, but pg_ramp at tt (the sign-off tool's settings, 5 us steps)
    then left the circuit in one step at 77.459 ms for a false solution: divider nodes at
    +1.1e3 V and -2.5e5 V, FB at 168 V, VOUT 2.4 V with VIN 1.41 V (res_xhigh_po's body, as in
    C4). The same run without CFF regulates. CFF is not kept; the release at the two crossings
    stays open (pending crossing-short-release).
46. **A false point in the loop benches' power-up with the catch.** ldo_loop, tt, no external
    capacitor, 1 uA (catch and CFF, attempt 3): optran with 20 us steps ended at VOUT = 1.804 V with GATE at -0.65 V and CX at
    -0.57 V (below ground with every device pushing them up: not a circuit state); a plain
    transient from power-up with 2 us steps ends regulating (0.901 V). Fix: 10 us steps in the
    optran of ldo_loop, psrr and bgr_loop (0.901 V; the run takes 29 s instead of 23 s). On
    review, the kept circuit (catch, no CFF) reaches 0.901 V at 20 us steps as well in that case;
    the finer step stays, since the whole run and the crossings were run with it.
47. **The catch pulled the pass on while the regulator was held off.** pg_ramp, tt, 200 pF,
    first cut of the catch: from VIN = 0.78 V on the 100 ms ramp VOUT followed VIN, and PG rose at
    VOUT = 1.41 V when the lock-out let go. Cause: with RDY low the EA's tail is off, CX floats up
    above R, and the catch sank current from CX, which MC1 drew from GATE against ldo_pass's weak
    RDY clamp. Fix: the catch's tail switched by RDY (MSC, as MS in the main tail).

## Model and records

48. **Model wake-up 49 % off with a Miller capacitor.** First cut of model/stavreg.va: Cc from
    VOUT to the pass gate (Miller form), the model bench at tt: the model's wake-up was 49 % off
    the transistors'. The circuit returns Cc to the cascode source CX, so Cc's current reaches
    GATE through MC1 and GATE carries no Miller charge. Fix: the cascode form in the model,
    `I(GND,g) <+ ddt(cc*V(VOUT))` beside `I(VOUT,GND) <+ ddt(cc*V(VOUT))`.
49. **Pass slope caught the power-up.** The model bench took the pass device's slope factor np
    from the first crossings of 0.1 and 1 uA in the gate-ramp run, which fell in the supply's
    power-up spike; at ss_cold the model's wake-up was 12.8 % off. Fix: the crossings from 0.5 ms
    on, after the charging currents (ss_cold 2.4 %).
50. **Sign of ldo_ea's output current.** The bench first read ldo_ea's output current as i(vg1),
    which ngspice gives as the current into the source's positive node: the opposite sign. Fix:
    iea = -i(vg1) (positive: ldo_ea sinks from GATE, with FB below REF), and the bench stops with
    an error if the run shows the other sign.
51. **Model off current 10-25 times the circuit's.** make records, first run: the model's off
    current was 2.7 nA at tt and 23 nA at ff_hot against 0.29 and 0.91 nA on transistors (EN at
    1 % duty). Cause: in the model bench's ldo_ea run, IB came from an ideal source that stayed on
    after RDY fell, and GATE was held at VIN - 0.6 V, where the circuit's clamp holds it at VIN;
    what ldo_ea drew then (IB, and a current from VIN into the GATE source) was counted
    as off current. Fix: IB stops and GATE goes to VIN when RDY falls, as in the circuit.
52. **Duty record counted a cut-off window.** measure/duty.tcl first took the off current over
    every off-window, the last one too, which the run ends 1 ms after EN's fall, while VOUT is
    still discharging. Fix: only off-windows that end at the next EN rise.
53. **Output noise with the resistors' thermal noise added: not trusted, not given.** Tried by hand
    at tt on the model bench's netlists (psrr's deck, operating point from an 8 ms power-up):
    every res_xhigh_po wrapped with a plain resistor rn of its body value from an inner node to
    ground and a VCCS of 1/rn across it (4kT/R as a current, no DC change). The known answer held
    (one 0.35 x 100 um device at 1 uA: 110.59 nV/rtHz against 4kTR's 110.56), and the AC transfer
    from VIN to VOUT matched the plain netlist within 1.3 % at 10 Hz-10 kHz. But the output noise at
    10 Hz came out lower with the added sources than without (127 against 186 uV/rtHz, 10 Hz-100
    kHz 0.83 against 1.17 mV rms), the pnp Q1's flicker term moving from 165 to 99 uV/rtHz; a 30 ms
    power-up changed neither. Both are dominated by the kit's pnp flicker noise, and a sum that
    falls when sources are added is not a figure: the datasheet gives none, and says so.
54. **ldo_ea's offset from a one-way ramp, once the block had its real load.** Review of the model
    bench: its ldo_ea run fed FB and REF from ideal sources and left GATE and CX without
    ldo_pass. With FB from ldo_div, REF through VREF's source impedance and ldo_pass on GATE and CX
    (model bench at tt), the FB - REF at which the output current crossed zero on the 0.27 V/ms
    ramp moved from -0.02 to +2.8 mV; without ldo_pass it stayed at -0.02 mV, so the shift is the
    current that Cc (CX to VOUT) carries while CX follows the ramp, not an offset. Fix: the ramp
    goes up and back down and the two crossings are averaged: -1.15 mV at tt, which puts the
    model's VOUT at 0.9023 V against the transistors' 0.9021-0.9025 V over 0-70 C (it was 2 mV
    high before).
55. **Off-state currents that rang in the duty record.** Reading the transistor stretch of make
    records (tt): with trapezoidal steps of up to 0.2 ms through the 495 ms off-window, the input
    current alternated between about +31 and -31 nA from one sample to the next (EN and PG by
    +-80 nV and +-20 uV) about a mean of 0.29 nA; the model's run showed the same on PG. The means
    held, but the waveform was not a circuit's, and it spread the transistors' two wake-ups at
    ff_hot over 0.95-1.13 ms. Fix: Gear integration in both duty runs: 0.289 nA flat, wake-ups
    1.019 and 1.023 ms at ff_hot.

## Repairs of the transients and the drawn core (design review D1-D8)

56. **Unit fingers alone did not move the mirror's ratios.** bgr_mm on the extracted core, 100
    samples at tt: the mirror redrawn as 2/20 units in one common-centroid row, at the old 80 um2 a
    device, gave sigma of P2/P1 and P3/P1 0.477 / 0.589 % against 0.543 / 0.501 % before. Cause: the
    kit's mismatch is drawn per device and scales as 1/sqrt(WL), and the simulation has no
    gradients, so splitting a device into units of the same area leaves its sigma where it was; the
    common centroid guards only against gradients, which no run here sees. Fix: 4/20 units (P1 160
    um2), bgr_amp's M3 and M4 4/20 to keep P1's current density: 0.421 / 0.360 %.
57. **Thirty samples are too few to judge a budget row.** A sigma from 30 samples carries about 13 %
    standard error: at af761c4, 30 samples read sigma(VREF) 4.31 mV (met) where 100 read 5.07 mV.
    Fix: layouts compared at 100 samples; the 30-sample rows stay printed (stretch) and are read
    with that error in mind.
58. **A tail that follows the pass current made the opened loop unstable.** Load-step attempt 1
    (a 1/20 sense of the pass device mirrored x2 into ldo_ea's tail, capped at 120 nA) met the
    load-step rows in scratch runs, but ldo_loop at ff_hot, 1 uA read a loop gain of -2.2e4 at
    0.01 Hz. Cause: the tail current moves GATE's net current through the mirror's small ratio
    error, times the amplifier's gigaohm output resistance: a DC local loop above unity whose sign
    changes with the corner. Not kept.
59. **A smaller CG trades the dip for ringing.** Load-step attempts 2 and 3: CG 0.5 pF in place of
    2 pF lifted the dip by about 25 mV, but the loop VOUT-Cc-CX-MC1-GATE rang to 0.948 V at ss_cold,
    and at 0.3 pF oscillated at about 100 kHz at ff_hot, 1 uA. A series RC on GATE (3 MOhm with
    2 pF beside CG 0.5 pF) damped it but deepened the dip to 0.844 V. Not kept: D7 stays pending.
60. **Hysteresis units slowed PG's fall on a short.** Raising pg_comp's hysteresis from k = 5 to 7
    as seven MPOH units raised short_pg_bad from 42.8 to 63.3 us (tt) and 68.6 us (ss_cold), the
    extra gates loading DA. Fix: five units at L 5.7, k about 7 with less gate area: 44.3 / 47.6 us.
61. **PG's fall point reached the bench's floor.** pg_thr forced VOUT only down to 0.7 V; with
    k = 8 the nominal fall at ff_hot was 0.700 V, and some ff_hot samples fell at the floor. Fix:
    k = 7, and the force goes down to 0.65 V, where pg_falls_when_low already requires PG low.
62. **False points in pg_thr's power-up.** ss_cold sample 22 (trapezoidal): at 0.366 ms VOUT
    jumped to VIN in one 1.6 us step, GATE to -0.16 V, CX to 1.8 V, the supply sinking 0.45 mA while
    RDY was still low; ff_hot sample 10 (Gear, 10 us steps): VOUT jumped to 2.56 V at 0.749 ms.
    Fix: Gear with steps of at most 5 us; both samples run clean (28 s a run instead of 16 s).
63. **A catch held on by the limit alone missed the wake-up.** With the CX catch's tail switched on
    only after the current limit acts, the wake-up at tt (which never trips the limit) left the
    catch off and VOUT dipped 0.629 -> 0.575 V while CX rose to 0.80 V. Fix: MHR holds the hold node
    H at VIN while RDY is low, so the tail is on at every start and for about 1 ms after RDY: 1.116
    ms at tt with no dip, 230.8 nA.
64. **The lock-out read good on a rising reference (D1).** uvlo compared its VIN tap with a VREF
    still near zero when ENI enabled it, and on a slow ramp with a VREF that sagged at low VIN; RDY
    was high for 298-3798 us at tt with VIN held at 1.0-1.35 V. Fix: UV_OK waits until REF_OK, a
    coarse two-drop VIN detector and TAP > VREF have held together for about 1 ms (the timer also
    waits out VREF's 14 mV bump after a supply step): RDY never high while held (uvlo_hold).
65. **One NMOS size stopped every ss_cold run at its first time point.** With the coarse detector's
    load as one 0.42/20 nfet, every ss_cold run ended with "timestep too small; initial timepoint"
    (the message named a pnp of the core); found by removing devices one at a time. Fix: two
    0.42/8 devices in series. The size's model bin is the likely cause; it was not pinned down.
66. **The lock-out took 40 us to fall on a dip to 0.8 V.** Its reset ran through PMOS switches that
    are weak at 0.8 V, on a 2.3 pF timer capacitor; PG stayed high 41 us with VOUT out of band
    (brownout, tt). Fix: MNF, an NMOS that lets the comparator pull UV_OK down directly: PG bad
    1.8 us (tt), 11.6 us (ss_cold).
67. **VREF dipped at RDY (D2).** ldo_ea's tail switch on RDY pulled S1, S2 and TS down on a
    settled reference, drawing M1's inversion charge from 49.5 MOhm: 46-54 mV. Fix: the switch on
    ENI, so that M1 takes its charge while VREF still rises. Left: VREF rises by 3.7-8.1 mV as the
    loop closes, M1's share of the tail halving as FB reaches REF (with ldo_ea on an ideal
    reference the same run gives 0.17 mV). Open (pending).
68. **The model's RDY came 0.3-0.4 ms late.** Its step had a fixed 20 mV width; with the lock-out's
    timer inside t_refok (1.2-1.35 ms) the state crossed slowly and the GATE clamp held until RDY
    was nearly 1: wake-up 24 % off at ss_cold. Fix: the width set in time (w_rdy = 2 us); errors
    0.13-9.9 %.
69. **pg_delay_margin no longer saw its fault.** Once RDY waits for a settled VREF, "PG's delay
    less VREF's settling to 99 %" stays positive even with the 5 x 5 um delay capacitor. Fix: the
    margin is PG's delay after RDY less the later of VREF's 99 % and VOUT's 1 % entry after RDY;
    clean +0.16 to +0.56 ms, the fault -0.60 and -0.22 ms.
70. **A failed netlist left its target behind.** When xschem exited non-zero (two overlapping pins
    in ldo_ea netlisted as a short), the Makefile kept build/cells/ldo_ea.spice and the next make
    called it up to date. Fix: .DELETE_ON_ERROR in the Makefile.
71. **False points in the loop benches' power-up at two crossings.** make crossings on the merged
    circuit (commit 7790e5d): ldo_loop at ss_hot_low (no load, 100 pF in all) took its operating
    point at VOUT = -195 V and psrr at ff_cold_high (1 uA) at VOUT = 2.87 V, both res_xhigh_po
    solutions that no circuit reaches; each bench printed its failing value. Their optran starts
    every node at 0 V with the supplies already at full value. Tried: the supplies ramped over
    10 us inside optran. Both crossing points were then live (VOUT 0.900 and 0.909 V), but at tt
    the power-up stopped with "timestep too small" and at ff_hot, 1 uA it ended unsettled (VOUT
    0.920 V). Not kept; open (signoff/pending, crossing-loop-start).
72. **A capacitor or a bare series resistor on REF opened the lock-out (D2, attempt 2).** Runs by
    hand on uvlo_hold's netlist (VIN held at 1.2 V, 100 pF): 4 pF from REF to ground cut VREF's rise
    after RDY from 7.1 to 4.5 mV at ff_hot, 8 pF to 3.8 mV, but 8 pF let RDY rise for 0.26-0.50 ms
    while VIN was held; 65-130 MOhm between REF and M1's gate cut it to 2.1-4.3 mV, yet with 130
    MOhm and VIN held at 1.35 V (tt) RDY stayed high for 2.9 ms. Both slow VREF's rise (its 49.5
    MOhm is charged by a few nA), and the lock-out compares its VIN tap with VREF for about 1 ms
    after REF_OK, which holds at 1.35 V only while VREF settles in time. Fix: RF (130 MOhm) with a
    switch across it while RDY is low, so that M1's gate follows VREF at start-up as before and is
    cut off once the loop closes.
73. **A false point in one regulation sample.** With RF in, ff_hot mismatch sample 27 of regulation
    (trapezoidal, 10 us steps) put the divider's inner nodes at -4900 V in one step as VOUT rose
    through 0.64 V after RDY, and read VOUT = 2.43 V; the other 29 samples were live. The same
    sample on Gear is live. Fix: regulation runs on Gear, as pg_thr.
74. **RDY came before VREF had settled after a 1.0 V hold (ss_cold).** Held at 1.0 V the core runs
    at part current, VREF at 0.30 V. On the step to 1.5 V the lock-out's TAP is above VREF at once,
    and RDY rose 1.03 ms after the step with VREF still 6.3 mV low (uvlo_hold, ss_cold, 100 pF).
    RF's own capacitance to the substrate slows VREF: the model bench's tau_ref went from 177 to 220
    us at ss_cold. Before RF, M1's kick lifted VREF after RDY and hid part of this (3.5 mV). Fix:
    the timer's capacitor 24/15 in place of 18/15 (about 1.3 ms); VREF is then 2.0 mV from its value
    at RDY, and the wake-up grows by 0.34 ms (2.29 to 2.62 ms at ss_cold, the model bench's
    transistor run).
75. **The model bench's ldo_ea read a wrong offset and slew once RF was in.** Its regulator block
    run raised RDY at 10 us, while REF still charged through 49.5 MOhm and 1.8 pF; RF then cut M1's
    gate off at 0.05 V and it took about 0.5 ms to follow, so the ramps from 1 ms read isink 22.6 nA
    in place of 30.2 nA (ss_cold) and model_wakeup rose to 15.6 % (limit 15). Fix: RDY at 0.6 ms,
    once REF has settled, as in the IP, and the ramps 1 ms later; isink 30.1 nA and model_wakeup 8.5
    % at ss_cold.
76. **The short bench found no live circuit at one crossing.** With the lock-out's timer at about
    1.3 ms the wake-up takes 3.31 ms at ff, 1.95 V, 0 C, res and cap high (wakeup at that crossing,
    by hand), and the short bench checked for PG high at 2.99 ms, before its short at 3 ms: make
    crossings at 503b1ea printed its failing values there. Fix: the short from 4 to 6 ms, the check
    at 3.99 ms.

## The rest of the IP drawn (ldo_ea, ldo_pass, ldo_div, cout_mos, pg_comp, uvlo, en_buf)

77. **Metal2 drops of the 0.5 um devices 0.075 um apart.** The first cuts of en_buf, ldo_ea and
    pg_comp dropped every contact straight down to the channel on metal2. On an L = 0.5 device the
    source, drain and gate contacts sit 0.395 um apart, so their 0.32 um pads left 0.075 um (Magic
    met2.2, KLayout m2.2; 433 errors in pg_comp's first cut). Fix: on a short device one contact
    steps out on metal1 past its neighbour before it drops.
78. **ldo_ea's block bench failed a working amplifier at ff_hot.** Its liveness check asked GATE to
    pass 0.2 V either side of VIN - 0.6 V; at ff_hot the current limit holds GATE 0.69 V below VIN
    while FB is low, so the bench printed gain_db = -1 on a live amplifier of 44.4 dB. Fix: 50 mV
    either side, 0.3 mV of FB at this gain.
79. **ngspice's control language read `<` and `>` as redirections.** `let alive = (a < b) & ...` in
    ldo_ea's bench made no vector and the row printed nothing; en_buf's first deck used `{vdd}`
    inside .control, which signoff does not replace there. Fix: the `gt`/`lt` form, and the supply
    read from the operating point.
80. **The kit's MIM cell stops at 30 um a side.** Magic's generator cannot draw Cc's 43 um units,
    CG's 32 um unit or CFF's 38 um unit. Fix: Cc as nine 28.6 um units (14.92 pF against 14.92), CG
    as two 22.57 um units, CFF as four 19 um units, the schematics built from the same units (LVS
    compares area within 1 %).
81. **A generated MIM array was joined column by column only.** `gencell cap_mim_m3_1 nx 3 ny 3`
    extracted as three top-plate nets and three bottom-plate nets. Fix: a metal4 bar joins the top
    plates and a metal3 bar the bottom plates.
82. **42 um MOS-capacitor fingers broke the substrate-tap distance.** cout_mos drawn as 42/20
    fingers gave 16 Magic errors (N-diffusion more than 15 um from a P-tap, LU.2) in the middle of
    its upper row. Fix: 21 um fingers (nf 8) with a tie under every row; 100.4 pF at 0.9 V.
83. **A port label beside its metal.** cout_mos's VOUT label sat below the end of its metal2 strap,
    so the gates extracted as an inner net and LVS failed. Fix: the label on the strap.
84. **Magic counts about 4.4 % more on every MIM unit.** The extraction adds the metal4-over-metal3
    overlap across the plate (45 fF on a 22.57 um unit, 73 fF on a 28.6 um unit) beside the MIM
    device, so Cc reads 15.58 pF for 14.92 pF, the loop's unity-gain frequency falls 4 % and the
    load step's dip and overshoot grow by 1 to 2 mV (D7, still open). Not mended: the extra lies
    in the kit's own unit, not in the wiring, and shrinking the units would change the circuit in
    silicon.
85. **pg_comp's first layout tripled PG's fall after the short.** Every net on one metal3 channel
    under one row gave OUTA, DH and CMPB 60-75 fF each; these nodes move on 2.5-5 nA when PG falls,
    and short_pg_bad read 117 us at ss_cold (50 us limit; 44.5 us on the schematic). The long
    devices turned upright with the slow nodes on short tracks above the row (about 10 fF each)
    gave 67.3 us, the drains moved to the upper contacts 63.4 us. The short deck at ss_cold with no
    outside capacitor, rerun by hand with 1 us steps and pg_comp's nodes saved, splits the delay:
    DA reaches half its swing 46 us after the short (41 us with pg_comp's schematic), OUTA 8 us
    after DA (with it on the schematic), CMPB 10 us after OUTA (4 us). Open: three layout attempts;
    PG's fall needs a faster circuit within the 3 nA left of the quiescent budget (signoff/pending).
86. **PG's kick read as pg_comp's threshold.** pg_comp's block bench first read INP at PG's rise
    and got 18-34 mV above INN on the extracted cell (0.6 mV on the schematic): INP's track ran
    beside PG's, whose edge kicked INP by about 30 mV through the 4.35 MOhm source. Fix: the inputs
    on tracks at the channel's foot between GND and VIN, and the threshold read at the sources;
    1.3-1.5 mV.
87. **A device name taken as a flag.** pg_comp's script marked turned devices by a trailing R, so
    XMDR was drawn turned and broke met1.2. Fix: the marker is ":r".
88. **pg_thr found PG not yet high at its check.** With the drawn cells the mismatch draws change
    (ldo_ea alone went from 43 to 160 devices) and the extracted timers are about 0.06 ms slower:
    one ss_cold sample raised PG at 3.017 ms and one tt sample at 3.012 ms, after the bench's check
    at 2.99 ms, and one ff_hot sample read VOUT 0.8697 V there, still settling with VREF 3 % low.
    The rows printed failing values for live circuits. Fix: the force from 4 ms and the check at
    3.99 ms, as the short bench (note 76); the run is 1 ms longer.
89. **A false point at power-up in ldo_ea's segmented load resistors.** With every cell drawn, the
    wake-up bench at tt with no load (trapezoidal, 5 us steps, from 0 V with uic) and pg_thr's tt
    mismatch sample 13 (Gear, 5 us steps) both took a false point as RDY rose: the inner nodes of
    RL1 and RL2, drawn as four 125 um segments each, went to -236, -473 and -711 V, GATE and P2S
    above VIN, VIN 18 mV above its supply, and VOUT stayed at 9 mV. The schematic, with one 500 um
    device each, never did. The wake-up deck on Gear or with 1 us steps was live, but pg_thr was on
    Gear already. Fix: RL1, RS1, RS2 and RL2 drawn as one 500 um strip each, mirrored about the
    middle (RL1 RS1 RS2 RL2) between dummy strips; both decks are then live on their own settings
    (VOUT 0.906 V and 0.891 V at 3 ms), and the benches keep their integration methods.
