# Plots

Generated files: wakeup_tt.png, startup_tt.png and vref_temp_tt.png are written by
docs/plots/plots.gp from the waveforms of `make plots` (benches wakeup, startup and vref_temp at
the typical corner, on the schematic netlists). Regenerate with `make plots` (needs gnuplot).
Every curve is from the schematic; none from the model or an extracted layout.
