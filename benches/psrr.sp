* ==================================================================================================
* psrr.sp  rejection of the input at the output at DC
* ==================================================================================================
.param iload=0 cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc

* ---- supply with the AC input, enable through 1 kOhm ---------------------------------------------
Vsup   VSUP  0    dc {vdd} ac 1
Rsup   VSUP  VIN  10
Ven    ENS   0    {vdd}
Ren    ENS   EN   1k
Xdut   VIN   0    EN  VOUT  PG  stavreg

* ---- wake domain: load, decoupling beside the 100 pF inside, PG into a CMOS input ----------------
Iload  0     LD   {iload}
Xload  VOUT  LD   wake_load
Cext   VOUT  0    {cext}
Cpg    PG    0    5f

* ---- run: small signal from a checked operating point --------------------------------------------
.control
set num_threads=1
* operating point: the end of an 8 ms power-up (optran, all nodes from 0 V), not Newton's guess:
* res_xhigh_po admits false operating points (design review C4); checked below
* 10 us steps: at 20 us one power-up (ldo_loop, tt, 1 uA, no external capacitor) ended in a
* false point (GATE and CX below ground) with the catch and a VOUT-FB capacitor since dropped;
* the kept circuit reaches 0.901 V there at both steps (docs/failures.md 46)
optran 0 0 0 10u 8m 0
op
let opvout = v(vout)
let opvref = v(xdut.xs.vref)
echo "op_vout_v = $&opvout"
echo "op_vref_v = $&opvref"
* alive (R10): VREF 0.45-0.55 V and VOUT 0.873-0.927 V, else dc_db = 0
let alive = (opvout gt 0.873) * (opvout lt 0.927) * (opvref gt 0.45) * (opvref lt 0.55)
* the flag outlives the op plot (vectors stay behind in it)
set aliveflag = $&alive
* to 1 MHz for the datasheet's curve (psrr.txt); the row reads 10 mHz
ac dec 5 0.01 1meg
let rej  = -db(v(vout)/v(vin))
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rej
* at 10 mHz
let rej0 = rej[0]
if $aliveflag
  let fig = rej0
else
  let fig = 0
end
echo "dc_db = $&fig"
.endc
.end
