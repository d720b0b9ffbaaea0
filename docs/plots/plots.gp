# docs/plots/plots.gp: writes the datasheet's PNG plots (generated files: docs/plots/*.png) from the
# waveforms of `make plots`, which runs the benches at the typical corner (the drawn bandgap
# extracted, the rest schematic) into
# build/plots first. Run: gnuplot docs/plots/plots.gp (from the project root).
set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set grid
set key top right

set output "docs/plots/wakeup_tt.png"
set title "Wake-up, tt (1.8 V, 27 C), 1 uA, 200 pF: extracted bandgap, schematic regulator, bench wakeup"
set xlabel "time after EN (ms)"
set ylabel "V"
set xrange [-0.2:4]
set yrange [-0.05:2]
plot "build/plots/wakeup/spec/wakeup/tt_iload_1u/wakeup.txt" every ::1 using (($1-100e-6)*1e3):4 with lines lw 2 title "VOUT", \
     "" every ::1 using (($1-100e-6)*1e3):5 with lines title "PG", \
     "" every ::1 using (($1-100e-6)*1e3):3 with lines dt 2 title "EN"

set output "docs/plots/startup_tt.png"
set title "VIN ramp 0 -> 1.8 V in 10 ms, EN tied to VIN, tt, 1 uA: extracted bandgap, schematic regulator, bench startup"
set xlabel "time (ms)"
set xrange [0:15]
set yrange [-0.05:2]
plot "build/plots/startup/spec/startup/tt_ramp_10m/startup.txt" every ::1 using ($1*1e3):2 with lines dt 2 title "VIN", \
     "" every ::1 using ($1*1e3):4 with lines lw 2 title "VOUT", \
     "" every ::1 using ($1*1e3):3 with lines title "VREF"

set output "docs/plots/vref_temp_tt.png"
set title "VREF over 0-70 C, kit TC restored, tt, 20 samples: extracted bandgap, vref_temp"
set xlabel "temperature (C)"
set ylabel "VREF - its mean over temperature (mV)"
set xrange [0:70]
set autoscale y
unset key
files = system("ls build/plots/vref_temp/spec/vref_temp/tt_sample_*/spread.txt")
mean(f) = real(system(sprintf("awk 'NR>1 {s+=$2; n++} END {print s/n}' %s", f)))
plot for [f in files] f every ::1 using 1:(($2 - mean(f))*1e3) with linespoints pt 7 ps 0.5
