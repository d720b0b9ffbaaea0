# Plots

Curves at the typical corner from the transistor benches: wakeup_tt, startup_tt, line_step_tt,
load_step_tt (bench pg_dist), psrr_tt, pg_seq_tt, vref_temp_tt (20 mismatch samples), and
vout_vin (bench vin_min at tt, ss_cold and ff_hot), each with the drawn bandgap extracted and the
rest from the schematics; model_wakeup_tt, the model against the transistors (bench model);
vref_temp_fine, the model's 1 C sweep with the transistor points beside it (make records, from
docs/records_temp.csv and docs/records_temp_tr.csv). Layouts: all ten leaf cells (bgr_core, bgr_amp,
bgr_startup, en_buf, ldo_ea, ldo_pass, ldo_div, cout_mos, pg_comp, uvlo), made from their GDS by
`make layout-png`; the curves have not been remade with the cells drawn.

Generated files: the curves are written by plots.gp from the runs of `make plots` (and the
records' CSV files), the layouts by layout_png.py (`make layout-png`). The committed curves were
made at commit 4ee8dbc.
