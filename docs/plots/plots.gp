# ==================================================================================================
# plots.gp  the datasheet's curves from make plots and make records
# ==================================================================================================
# generated files: docs/plots/*.png except the layouts (layout_png.py)
set terminal pngcairo size 640,420 font "DejaVu Sans,10" noenhanced
set grid
set key top right
set datafile separator whitespace
B = "build/plots/"

# ---- wake-up -------------------------------------------------------------------------------------
set output "docs/plots/wakeup_tt.png"
set title "Wake-up, tt (1.8 V, 27 C), 1 uA, 200 pF\nextracted bandgap, schematic regulator, bench wakeup"
set xlabel "time after EN (ms)"
set ylabel "V"
set xrange [-0.2:4]
set yrange [-0.05:2]
plot B."wakeup/spec/wakeup/tt_iload_1u/wakeup.txt" every ::1 using (($1-100e-6)*1e3):4 with lines lw 2 title "VOUT", \
     "" every ::1 using (($1-100e-6)*1e3):5 with lines title "PG", \
     "" every ::1 using (($1-100e-6)*1e3):3 with lines dt 2 title "EN"

# ---- model against transistors -------------------------------------------------------------------
set output "docs/plots/model_wakeup_tt.png"
set title "Wake-up, tt, no load, 200 pF\nmodel (parameters from the block runs) against transistors, bench model"
plot B."model/spec/model/tt/wake_tr.txt" every ::1 using (($1-100e-6)*1e3):4 with lines lw 2 title "VOUT, transistors", \
     B."model/spec/model/tt/wake_md.txt" every ::1 using (($1-100e-6)*1e3):4 with lines lw 2 dt 2 title "VOUT, model", \
     B."model/spec/model/tt/wake_tr.txt" every ::1 using (($1-100e-6)*1e3):5 with lines title "PG, transistors", \
     B."model/spec/model/tt/wake_md.txt" every ::1 using (($1-100e-6)*1e3):5 with lines dt 2 title "PG, model"

# ---- start-up on a VIN ramp ----------------------------------------------------------------------
set output "docs/plots/startup_tt.png"
set title "VIN ramp 0 -> 1.8 V in 10 ms, EN tied to VIN, tt, 1 uA\nextracted bandgap, schematic regulator, bench startup"
set xlabel "time (ms)"
set xrange [0:15]
set yrange [-0.05:2]
plot B."startup/spec/startup/tt_ramp_10m/startup.txt" every ::1 using ($1*1e3):2 with lines dt 2 title "VIN", \
     "" every ::1 using ($1*1e3):4 with lines lw 2 title "VOUT", \
     "" every ::1 using ($1*1e3):3 with lines title "VREF"

# ---- VOUT against VIN ----------------------------------------------------------------------------
set output "docs/plots/vout_vin.png"
set title "VOUT against VIN falling at 40 mV/ms, 1 uA, 200 pF\nextracted bandgap, schematic regulator, bench vin_min"
set xlabel "VIN (V)"
set ylabel "VOUT (V)"
set xrange [1.0:1.95]
set yrange [0.85:0.95]
set key bottom right
plot for [c in "tt ss_cold ff_hot"] B."vin_min/spec/vin_min/".c."/vin_min.txt" every ::1 \
     using ($1 > 10e-3 ? $2 : 1/0):3 with lines lw 2 title c, \
     0.873 with lines dt 2 lc rgb "gray" title "0.9 V -3 %", 0.927 with lines dt 2 lc rgb "gray" title "+3 %"
set key top right

# ---- line steps ----------------------------------------------------------------------------------
set output "docs/plots/line_step_tt.png"
set title "VIN 1.5 <-> 1.95 V in 10 us, tt, 1 uA, 200 pF\nextracted bandgap, schematic regulator, bench line_step"
set xlabel "time (ms)"
set ylabel "VOUT (V)"
set y2label "VIN (V)"
set xrange [2.5:6]
set yrange [0.86:0.94]
set y2range [1.3:2.1]
set y2tics
plot B."line_step/spec/line_step/tt_cext_100p_iload_1u/line_step.txt" every ::1 using ($1*1e3):4 with lines lw 2 title "VOUT", \
     "" every ::1 using ($1*1e3):2 axes x1y2 with lines dt 2 title "VIN"
unset y2tics
unset y2label
set y2range [*:*]

# ---- load steps ----------------------------------------------------------------------------------
set output "docs/plots/load_step_tt.png"
set title "Load 0 -> 1 uA at 20 ms, 0 from 22 to 22.7 ms, tt, 200 pF\nextracted bandgap, schematic regulator, bench pg_dist"
set xlabel "time (ms)"
set ylabel "VOUT (V)"
set xrange [19.5:25]
set yrange [0.84:0.97]
plot B."pg_dist/spec/pg_dist/tt/pg_seq.txt" every ::1 using ($1*1e3):4 with lines lw 2 title "VOUT"

# ---- rejection against frequency -----------------------------------------------------------------
set output "docs/plots/psrr_tt.png"
set title "Rejection of VIN at VOUT, tt, 200 pF\nextracted bandgap, schematic regulator, bench psrr"
set xlabel "frequency (Hz)"
set ylabel "rejection (dB)"
set logscale x
set format x "%.0e"
set xrange [0.01:1e6]
set autoscale y
plot B."psrr/spec/psrr/tt_iload_0/psrr.txt" every ::1 using 1:2 with lines lw 2 title "no load", \
     B."psrr/spec/psrr/tt_iload_1u/psrr.txt" every ::1 using 1:2 with lines lw 2 dt 2 title "1 uA"
unset logscale x
set format x "% h"

# ---- power-good sequence -------------------------------------------------------------------------
set output "docs/plots/pg_seq_tt.png"
set title "PG sequence: ramps, re-enables, EN glitches, tt, 1 uA, 200 pF\nextracted bandgap, schematic regulator, bench pg_seq"
set xlabel "time (ms)"
set ylabel "V"
set xrange [0:77]
set yrange [-0.05:2]
plot B."pg_seq/spec/pg_seq/tt_cext_100p/pg_seq.txt" every ::1 using ($1*1e3):2 with lines dt 2 title "VIN", \
     "" every ::1 using ($1*1e3):3 with lines dt 3 title "EN", \
     "" every ::1 using ($1*1e3):4 with lines lw 2 title "VOUT", \
     "" every ::1 using ($1*1e3):($5 + 0.02) with lines title "PG (+20 mV)"

# ---- VREF over temperature: mismatch samples -----------------------------------------------------
set output "docs/plots/vref_temp_tt.png"
set title "VREF over 0-70 C, kit TC restored, tt, 20 samples\nextracted bandgap, vref_temp"
set xlabel "temperature (C)"
set ylabel "VREF - its mean over temperature (mV)"
set xrange [0:70]
set autoscale y
unset key
files = system("ls ".B."vref_temp/spec/vref_temp/tt_sample_*/spread.txt")
mean(f) = real(system(sprintf("awk 'NR>1 {s+=$2; n++} END {print s/n}' %s", f)))
plot for [f in files] f every ::1 using 1:(($2 - mean(f))*1e3) with linespoints pt 7 ps 0.5

# ---- VREF over temperature: fine sweep (make records) --------------------------------------------
set output "docs/plots/vref_temp_fine.png"
set title "VREF, 0-70 C in 1 C steps\nmodel (lines) and whole circuit on transistors (points), make records"
set ylabel "VREF (V)"
set key bottom right
set datafile separator ","
set autoscale y
plot for [c in "tt ss_cold ff_hot"] "docs/records_temp.csv" using (strcol(1) eq c ? $2 : 1/0):3 with lines lw 2 title c." model", \
     for [c in "tt ss_cold ff_hot"] "docs/records_temp_tr.csv" using (strcol(1) eq c ? $2 : 1/0):3 with points pt 7 title c." transistors"
