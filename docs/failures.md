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

## Benches (tool pitfalls that cost a run)

- A `meas` result named like a node (`meas tran vref ...`) shadows v(vref) in later `wrdata`, so
  the node looked frozen through a transient. Measure names are now never node names.
- In an ngspice control block `>` and `<` are redirections (a stray file `0.1)` was written):
  comparisons use `gt`, `lt`; `c` is the speed of light, so no vector is named `c`.
- After `reset`, the deck's `.temp` comes back: `option temp=...` must follow `reset`.
