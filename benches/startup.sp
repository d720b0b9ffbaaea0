* startup: VIN ramps from 0 V to the corner's input in {ramp} (1 us or 10 ms), EN tied to VIN
* through 1 kOhm. VREF is read {ramp} + 5 ms after the start (vref_v, the row's figure); the run
* also prints vref_max_v (the open suspicion: VG following VIN through the mirror's well
* capacitance on the fast ramp) and vout_max_v (R8: never above 0.927 V), from startup.txt by
* measure/startup.tcl. The reading time is written to t_read by the deck.
.param ramp=1u cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc
Vsup VSUP 0 pwl(0 0 {ramp} {vdd})
Rsup VSUP VIN 10
Ren VIN EN 1k
Xdut VIN 0 EN VOUT PG stavreg
Cext VOUT 0 {cext}
* the wake domain: its load current (benches/wake_load.inc), its own decoupling, PG into a CMOS input
Iload 0 LD 1u
Xload VOUT LD wake_load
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
