* startup: VIN ramps from 0 V to the corner's input in {ramp} (1 us or 10 ms), EN tied to VIN
* through 1 kOhm. VREF is read {ramp} + 5 ms after the start (vref_v, the row's figure); the run
* also prints vref_max_v (the open suspicion: VG following VIN through the mirror's well
* capacitance on the fast ramp) and vout_max_v (R8: never above 0.927 V), from startup.txt by
* measure/startup.tcl. The reading time is written to t_read by the deck.
.param ramp=1u cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
Vsup VSUP 0 pwl(0 0 {ramp} {vdd})
Rsup VSUP VIN 10
Ren VIN EN 1k
Xdut VIN 0 EN VOUT PG stavreg
Cext VOUT 0 {cext}
* the wake domain's load: the current set by Iload (1 V a microampere on LD), falling to zero as
* VOUT falls below about 50 mV (a real load cannot pull a supply below ground)
Iload 0 LD 1u
Rld LD 0 1meg
Bload VOUT 0 I = 1e-6*v(LD)*0.5*(1 + tanh((v(VOUT) - 0.05)/0.01))
Cpg PG 0 5f
* the reading time as a node, so that the control section can use it
Vtr TREAD 0 {ramp + 5m}
.control
set num_threads=1
* VIN starts at 0 V: every node starts discharged (uic), which is the power-up state itself
tran 5u 15.2m uic
let tr = v(tread)[0]
echo $&tr > t_read
let vin = v(vin)
let vref = v(xdut.xs.vref)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vin vref vout
.endc
.end
