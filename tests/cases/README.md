# Known-answer waveform files of tests/measure.test

The cases are waveforms with known answers for the measurement scripts: closed
forms sampled on a grid, or piecewise-linear sequences whose corners are all
samples. Times are rounded to the 9 printed digits before the values are
computed. The answers below are those that tests/measure.test computes from the
same closed forms, with the tolerance stated there. Edges of logic signals are
10 ns ramps from 0 to 1.8 V (to VIN for the signals at VIN), crossed 5 ns after
they start.

The files are in the form that ngspice's `wrdata` writes after
`set wr_singlescale` and `set wr_vecnames` (a line of names, then `% .8e `
fields), which has no comment syntax: what each file holds is listed here. Every
`*.txt` file is written by `make_cases.tcl` in this folder
(`tclsh tests/cases/make_cases.tcl [OUTDIR]`); the case `cases-1` of
tests/measure.test runs it into a scratch folder and checks that it writes
exactly these files, byte for byte. `missing.txt` (used as a missing file) must
not exist.

## wakeup.tcl (time vin en vout pg; VIN 1.8 V; files end at 32 ms)

EN rises at 1 ms (t0 = 1.000005 ms); VOUT starts at ts = 1.00001 ms; a 0.5 ms
grid, a 5 us grid around the expected entry.

| file | made | answer |
|---|---|---|
| wakeup_settle.txt | VOUT = 0.9 (1 - exp(-(t - ts)/0.5 ms)); PG rises at 2.2 ms; a repeated time row at 1 ms (breakpoint) | t_ms = (ts + x - t0) 1e3, x = -0.5 ms ln(1 - 0.99 F/0.9), F = VOUT(32 ms): 2.302590 ms (+-5e-5); vout_max_v = F = 0.9 |
| wakeup_pg_late.txt | as settle, PG rises at 5 ms | t_ms = 4 (PG's rise) |
| wakeup_overshoot.txt | ramp to 0.95 V in 1 ms, then 0.9 + 0.05 exp(-(t - ts - 1 ms)/1 ms); PG at 1.5 ms | later entry: t_ms = 1 + x, x = -1 ms ln((1.01 F - 0.9)/0.05): 2.714803 ms (the first entry, 0.938 ms, is wrong); vout_max_v = 0.95 |
| wakeup_no_return.txt | ramp to 0.95 V, stays | t_ms = 1000, vout_max_v = 1000 (final VOUT not alive) |
| wakeup_ringing.txt | ramp to 0.95 V, then a triangle 0.95 <-> 0.85 V of 4 ms period, ending at 0.9 V at ts + 32 ms | t_ms = 31.820005 (entry in the last cycle; over the 10 ms limit) |
| wakeup_pg_drops.txt | as settle, PG falls at 20 ms | t_ms = 1000 (PG low at the end) |
| wakeup_pg_glitch.txt | as settle, PG low 10-10.5 ms | t_ms = 9.5 |
| wakeup_short.txt | as settle, ends at 20 ms | t_ms = 1000 (run < 30 ms after t0) |
| wakeup_settled.txt | VOUT 0.9 V throughout, PG high from 0.2 ms | t_ms = 1000 (settled before EN: not started from off) |
| wakeup_zeros.txt | all columns 0 but time | t_ms = 1000, vout_max_v = 1000 |

## loop.tcl (frequency t t; T = A0 / prod(1 + j f/fp); 40 points a decade from 1 Hz)

| file | made | answer |
|---|---|---|
| loop_2pole.txt | A0 1000, poles 10 Hz, 10 kHz, to 10 MHz | ugf from the quadratic in f^2: 7861.5 Hz; pm = 180 - atan(fu/10) - atan(fu/1e4) = 51.90 deg; dc_db = 59.957 |
| loop_3pole.txt | A0 70 dB, poles 3 Hz, 20 kHz, 200 kHz | ugf by bisection on |T| = 1: 8692.4 Hz; pm 64.04 deg; dc_db 69.542 |
| loop_3pole_neg.txt | A0 1e4, poles 10 Hz, 3 kHz, 10 kHz | phase past -180 deg (unwrapping): ugf 13270 Hz, pm -40.22 deg |
| loop_nocross.txt | A0 1000, pole 10 Hz, to 1 kHz | no crossing: ugf_hz 0, pm_deg -999 |
| loop_lowgain.txt | A0 20 (26 dB), poles 10 Hz, 100 kHz | DC gain < 30 dB: 0, -999 |
| loop_peaking.txt | A0 1000, pole 10 Hz, times a resonance at 100 kHz, Q 30 (denser points 90-110 kHz) | 3 crossings: 0, -999 |
| loop_positive.txt | as 2pole with A0 = -1000 | positive feedback: 0, -999 |
| loop_zeros.txt | T = 0 at 10 points a decade | dc_db -999, ugf_hz 0, pm_deg -999 |

## spread.tcl (temp vref vref_raw)

Temperatures 0 10 20 27 35 50 60 70 C unless stated.

| file | made | answer |
|---|---|---|
| spread_parabola.txt | vref = 0.5 + 1e-6 (T - 35)^2, vref_raw = vref + 4e-5 (T - 27) | spread_mv = 1.225; spread_raw_mv = 3.000 (max - min of the listed values); vref_mean_v = mean of the 8 values |
| spread_stuck.txt | vref = vref_raw = 0.2 + 1e-5 T | 1000, 1000 |
| spread_outlier.txt | parabola, vref 0.56 V at 70 C | spread_mv 1000; spread_raw_mv 1.225 |
| spread_few.txt | 0 25 50 70 C, 0.5 V | exit 1 (fewer than 5 temperatures) |
| spread_narrow.txt | 0 to 50 C, 0.5 V | exit 1 (70 C not reached) |
| spread_zeros.txt | vref = vref_raw = 0 | 1000, 1000, vref_mean_v 0 |

## spread.tcl -kick (temp vref vref_nokick)

Temperatures as for spread; vref is the parabola above.

| file | made | answer |
|---|---|---|
| kick_small.txt | vref_nokick = vref - 2e-5 T/70 | kick_shift_mv 0.02 |
| kick_peak.txt | vref_nokick 0.3 mV above vref at 35 C only | 0.3 |
| kick_dead.txt | vref_nokick stuck at 0.05 V (a core that stays off without its kick) | 1000 |

## pg_seq.tcl (time vin en vout pg; piecewise linear, corners in ms)

| file | made | answer |
|---|---|---|
| pg_seq_good.txt | EN high 1-10, 11-15, 15.00002-20 ms (a 20 ns glitch); VOUT 0 -> 0.88 V (1.2-2.2) -> 0.90 V (4.2), droop to 0.80 V at 6 ms, 0.70 V after the disable; PG rises at 3.0, 12.5, 16.5 ms, falls 1 us after EN falls and 0.1 us after the glitch | vout_pg_rise_min_v 0.88800005; pg_rises_max 1; pg_rises_long_min 1; pg_rises_en_low 0; holds 5.5-7 and 17-19 ms: 0 falls; 9.5-10.5 ms: 1; 11.5-12 ms: PG low, 1000; fall window 9.5-10.5 ms: 9 (PG falls only after EN) |
| pg_seq_brownout.txt | EN high from 1 ms; VOUT 0.9 -> 0.70 V (10-11 ms) -> 0.90 V (12 ms); PG falls at 10.7 ms, rises at 11.6 ms | fall window 9.5-13 ms: vout_pg_fall_v 0.759999, vout_pg_rerise_v 0.820001; 9.5-11.5 ms: 0.759999, 0; 4-9 ms: 9, 0; pg_rises_max 2, pg_rises_long_min 2 |
| pg_seq_r7bad.txt | re-enable at 11 ms with VOUT 0.70 V rising; PG pulses 11.2-11.4 ms (VOUT 0.740001 V), rises at 13 ms; EN low from 17 ms, PG pulses at 18 ms | vout_pg_rise_min_v 0.740001; pg_rises_max 2; pg_rises_long_min 1 (min_on 5 ms), 1 (7 ms), 0 (10 ms); pg_rises_en_low 1 |
| pg_seq_never.txt | EN high from 1 ms, VOUT 0.9 V, PG 0 | 0, 0, 0, 0; hold 5-6 ms: 1000 |
| pg_seq_ramp.txt | VIN (and EN tied to it) 0 -> 1.8 V over 10 ms; PG = VIN 3-3.3 ms and from 8 ms; VOUT 0 -> 0.9 V over 1-9 ms | levels against VIN/2, all low under 0.7 V of VIN: the pulse at VIN 0.54 V is not a rise; vout_pg_rise_min_v 0.7875006 (VOUT at 8.000005 ms); pg_rises_max 1; pg_rises_long_min 1; pg_rises_en_low 0 (first written when the pulse counted: 0.2250006, 2, 2, 0) |
| pg_seq_ramp_mid.txt | as pg_seq_ramp.txt with the pulse at 5-5.3 ms (VIN 0.9 V) | vout_pg_rise_min_v 0.4500006 (VOUT at 5.000005 ms); pg_rises_max 2; pg_rises_long_min 2; pg_rises_en_low 0 |
| pg_seq_rdy.txt | the ramp of pg_seq_ramp.txt with a column rdy (at VIN): pulses over 4.0-4.3 ms (VIN 0.72 V) and 6.0-6.2 ms (1.08 V), high from 8 ms (1.44 V); PG high from 9 ms | rdy_rises_low 2 under 1.385 V, 1 under 1.0 V, 3 under 1.5 V |
| pg_seq_zeros.txt | all 0 but time | 0, 1000 (no enable), 0, 0 |

## iq.tcl (time iin en vout vref, and a column i_BLOCK a block where given)

EN high 1-10 ms; a 0.25 ms grid, 10 us over 15-16 ms; files end at 16 ms.

| file | made | answer |
|---|---|---|
| iq_steps.txt | iin 1 nA, a 2 uA spike at 1-1.05 ms, 190 nA, a ramp 190 -> 210 nA over 4-10 ms, then 2 + 18 exp(-(t - 10 ms)/1 ms) nA; VOUT 0.9 V from 2.5 ms, then 0.9 exp(-(t - 10 ms)/2 ms); VREF 0.5 V 1.5-10 ms | on 5-9 ms: on_na 200; off 15-16 ms: off_na = 2 + 18 (e^-5 - e^-6) = 2.076664; vout_off_v = 0.9 e^-3 = 0.0448084; on window 2-9 ms: 1e6 (VOUT still rising); off window 9.5-10.5 ms: exit 1; off window 0.2-0.8 ms: 1e6 (EN never fell before it); pd window 10-16 ms: vout_pd_max_v 0.9 |
| iq_stuck.txt | as steps, VREF 0.2 V, VOUT 0.36 V | on_na, off_na, vout_off_v 1e6 (off window alone too) |
| iq_zeros.txt | all 0 but time | 1e6 |
| iq_shares.txt | as steps, with columns i_core = iin/4 and i_reg = 3 iin/4 | on 5-9 ms: on_core_na 50, on_reg_na 150; on window 2-9 ms: both 1e6 |
| iq_shares_short.txt | as shares, i_reg = 0.65 iin (the shares miss a tenth of iin) | on 5-9 ms: exit 1 (the blocks' currents add up to 180 nA, the input current is 200 nA) |

## startup.tcl (time vin vref vout; files end at 8 ms)

| file | made | answer |
|---|---|---|
| startup_ramp.txt | VIN 0 -> 1.8 V in 1 us; VREF 0.52 V at 0.6 ms, 0.5 V at 1.6-2 ms, 0.501 V at 8 ms; VOUT 0.905 V at 2 ms, 0.9 V from 3 ms | t_read 5.001 ms (or SIGNOFF_RAMP=1u): vref_v = 0.5 + 0.001 x 3.001/6 = 0.5005002; vref_max_v 0.52; vout_max_v 0.905; t_read 9 ms: exit 1 |
| startup_stuck.txt | VREF 0.2 V, VOUT 0.36 V | 0.2, 1000, 1000 |
| startup_novout.txt | VREF as ramp, VOUT 0 | 0.5005002, 0.52, 1000 |
| startup_zeros.txt | all 0 but time | 0, 1000, 1000 |

## Reading (every script refuses these: exit 1, a message on stderr)

All in the wakeup columns (time vin en vout pg) unless stated.

| file | made | answer |
|---|---|---|
| bad_empty.txt | 0 bytes | empty file |
| bad_noheader.txt | numbers only | no header |
| bad_header_only.txt | names, no rows | 0 rows |
| bad_one_row.txt | one row | 1 row |
| bad_text.txt | `abc` in vout | non-numeric field 'abc' (column 'vout') |
| bad_nan.txt | `nan` in vout | non-numeric field |
| bad_inf.txt | `-inf` in vout | non-numeric field |
| bad_short_row.txt | a row of 4 fields | 4 fields, the header names 5 |
| bad_decreasing.txt | time 0, 2, 1, 3 ms | scale decreases |
| bad_no_pg.txt | time vin en vout | column 'pg' absent |
| bad_all_zero.txt | every field 0, time too | scale does not advance |
| ok_breakpoint.txt | time y: (0,0) (1,1) (1,2) (2,3) | accepted; y(0.5) = 0.5, y(1) = 2 (the later sample), y(1.5) = 2.5, mean over 0-2 = 1.5 |

## disturb.tcl (time vin en vout pg vref iin; EN tied to VIN; VREF 0.5 V from 0.5 ms)

VIN 1.5 V, 1.95 V over 4.01..5.0 ms (10 us edges). 10 us grid, 1 us from 4 to
4.4 ms and from 6 to 6.3 ms; every corner is a sample.

| file | made | answer |
|---|---|---|
| disturb_good.txt | VOUT 0.9 V with 0.92 V at 4.02 ms, 0.87 V at 5.02 ms, 0.91 V at 8 ms; PG high from 1 ms; iin 5 uA over 6..8 ms, 1 uA elsewhere | steps 4..6 ms: 0.87 / 0.92 V; ramp error 6..10 ms 1.1111 %; no PG fall; peak 5..10 ms 0.91 V; iin 6..10 ms 3 uA; pg_bad_us 0; no PG edge for -pgfall/-pgrise: 1e6 / 0 |
| disturb_bad.txt | VOUT to 0.70 V (4.1..4.2 ms) and 1.05 V (6.1 ms) with PG high; PG low 7.0..7.5 ms | pg_bad_us 244 (165 below 0.765 V, 80 above 0.99 V less half a step at each of the two samples on 0.99 V); pg_falls 1; peak 1.05 V |
| disturb_dead.txt | VREF 0.2 V, VOUT 0.36 V, PG low | every figure failing (0 for minimum rows, 1e6 for maximum rows) |
| disturb_thr.txt | VOUT 0.9 -> 0.7 V over 3..5 ms, back over 5.2..7.2 ms; PG falls at 4.35 ms, rises at 6.6 ms | vout_pg_fall_v 0.765 V, vout_pg_rise_v 0.84 V (-alive 2.99 ms); with -alive 3.99 ms not alive: failing |
| disturb_zeros.txt | all columns 0 but time | every figure failing |

disturb_settle.txt has its own form: VIN and EN 1.8 V throughout, PG high from
1 ms, VREF 0.5 V, iin 1 uA; 10 us grid to 6 ms, 1 us over 3..4 and 4.5..5.5 ms.

| file | made | answer |
|---|---|---|
| disturb_settle.txt | VOUT 0.9 V; from 3 ms 0.9 - 0.05 exp(-(t - 3 ms)/0.1 ms); from 4.5 ms plus 0.06 exp(-(t - 4.5 ms)/0.2 ms) | settle_us: 3..4.5 ms, x = -0.1 ms ln(0.01 F/0.05) = 171.5 us with F = VOUT(4.5 ms); 4.5..6 ms, x = -0.2 ms ln((0.01 F + 0.06 e^-7.5 - 0.05 e^-15)/0.06) = 378.7 us with F = VOUT(6 ms); both windows: the longer (+-0.05 us); window 4.5..4.6 ms: still drifting, failing |

## disturb.tcl, supply held under the lock-out (time vin en vout pg vref iin rdy)

EN tied to VIN; VIN 1.35 V from 10 us, 1.8 V from 4.01 ms; RDY rises at 5 ms, PG at 6 ms;
VOUT from 5 ms to 0.9 V at 5.3 ms; VREF 0.503 V at 5.1 ms, 0.5 V from 5.4 ms. Windows:
-held 10 us..4 ms, -vrefdip 4..8 ms, -vout 8 ms.

| file | made | answer |
|---|---|---|
| hold_good.txt | RDY low while held; VOUT 30 mV at 2 ms | rdy_high_us 0; vout_held_max_v 0.03; vref_dip_mv 3; vout_end_v 0.9 |
| hold_bad.txt | as good, with RDY high over 1.0..1.2 ms, VOUT to 0.5 V and VREF to 0.45 V meanwhile | rdy_high_us 200 (10 ns edges, a sample on each); vout_held_max_v 0.5; vref_dip_mv 3 (from the last rise, at 5 ms) |
| hold_dead.txt | VREF 0.2 V, VOUT 0.36 V from 5.3 ms | every figure failing; with -vrefdip 1..4 ms on hold_good, RDY is never high: failing |
