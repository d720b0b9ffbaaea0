* psrr: rejection of the input at the output at DC, small signal from a checked operating point
* The operating point must be alive (R10): VREF 0.45-0.55 V and VOUT 0.873-0.927 V, else dc_db = 0.
* dc_db = -20 log10 |VOUT/VIN| at 10 mHz; load {iload}, 200 pF in all.
.param iload=0 cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc
Vsup VSUP 0 dc {vdd} ac 1
Rsup VSUP VIN 10
Ven ENS 0 {vdd}
Ren ENS EN 1k
Xdut VIN 0 EN VOUT PG stavreg
* the wake domain: its load current (benches/wake_load.inc), its own decoupling, PG into a CMOS input
Iload 0 LD {iload}
Xload VOUT LD wake_load
Cext VOUT 0 {cext}
Cpg PG 0 5f
* operating point: the end of an 8 ms power-up transient (optran, from all nodes at 0 V), not
* Newton's guess: res_xhigh_po admits false operating points (design review C4); checked below
.control
set num_threads=1
* 10 us steps: at 20 us one power-up (ldo_loop, tt, 1 uA, no external capacitor) ended in a
* false point (GATE and CX below ground) with the catch and a VOUT-FB capacitor since dropped;
* the kept circuit reaches 0.901 V there at both steps (docs/failures.md 46)
optran 0 0 0 10u 8m 0
op
let opvout = v(vout)
let opvref = v(xdut.xs.vref)
echo "op_vout_v = $&opvout"
echo "op_vref_v = $&opvref"
let alive = (opvout gt 0.873) * (opvout lt 0.927) * (opvref gt 0.45) * (opvref lt 0.55)
* the flag outlives the op plot (vectors stay behind in it)
set aliveflag = $&alive
ac dec 5 0.01 100
let rej = -db(v(vout)/v(vin))
let rej0 = rej[0]
if $aliveflag
  let fig = rej0
else
  let fig = 0
end
echo "dc_db = $&fig"
.endc
.end
