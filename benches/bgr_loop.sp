* bgr_loop: the bandgap loop gain, opened at VG (bgr_amp output VGA / the core mirror gates VGB) by Tian's
* method: a 0 V source between them with a voltage injection, then a current injection into VGB.
*   Tv = -v(VGA)/v(VGB) (voltage run); Ti = i(Vx)/(1 - i(Vx)) (current run)
*   T  = (Tv*Ti - 1)/(Tv + Ti + 2)
* The operating point must be alive (R10): VREF 0.45-0.55 V, VOUT 0.873-0.927 V; otherwise the loop
* data written is scaled to -120 dB, which measure/loop.tcl reads as a failure.
* Load 1 uA and 100 pF outside (the bandgap loop does not see them); also prints the tail current of
* bgr_amp (R4), amp_tail_na, from the operating point: the drop on its load resistors.
.param iload=1u cext=100p
.include $ROOT/spice/bgr.spice
.include $ROOT/spice/ldo.spice
.include $ROOT/spice/stavreg.spice
.include $ROOT/benches/wake_load.inc
Vsup VSUP 0 {vdd}
Rsup VSUP VIN 10
Ven ENS 0 {vdd}
Ren ENS EN 1k
Xdut VIN 0 EN VOUT PG VGA VGB FB FB stavreg_open
Vx VGB VGA dc 0 ac 1
Ii 0 VGB dc 0 ac 0
* the wake domain: its load current (benches/wake_load.inc), its own decoupling, PG into a CMOS input
Iload 0 LD {iload}
Xload VOUT LD wake_load
Cext VOUT 0 {cext}
Cpg PG 0 5f
* a reference for bgr_amp's load resistors RL1, RL2 (eight 536 um segments each): the tail is the
* drop on them over their value at this corner (a drawn cell's devices can't be probed by name)
Vrr RR0 0 0.12
Xrr1 RR0 RR1 0 sky130_fd_pr__res_xhigh_po W=0.35 L=536
Xrr2 RR1 RR2 0 sky130_fd_pr__res_xhigh_po W=0.35 L=536
Xrr3 RR2 RR3 0 sky130_fd_pr__res_xhigh_po W=0.35 L=536
Xrr4 RR3 RR4 0 sky130_fd_pr__res_xhigh_po W=0.35 L=536
Xrr5 RR4 RR5 0 sky130_fd_pr__res_xhigh_po W=0.35 L=536
Xrr6 RR5 RR6 0 sky130_fd_pr__res_xhigh_po W=0.35 L=536
Xrr7 RR6 RR7 0 sky130_fd_pr__res_xhigh_po W=0.35 L=536
Xrr8 RR7 0   0 sky130_fd_pr__res_xhigh_po W=0.35 L=536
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
let opvref = v(xdut.vref)
echo "op_vout_v = $&opvout"
echo "op_vref_v = $&opvref"
let rl = 0.12/abs(i(Vrr))
let itail = 1e9*(2*v(vin) - v(xdut.xbgr.xamp.sl1) - v(xdut.xbgr.xamp.sl2))/rl
echo "amp_tail_na = $&itail"
let alive = (opvout gt 0.873) * (opvout lt 0.927) * (opvref gt 0.45) * (opvref lt 0.55)
* the flag outlives the op plot (vectors stay behind in it)
set aliveflag = $&alive
ac dec 20 0.01 1e6
let tv = -v(vga)/v(vgb)
alter @vx[acmag]=0
alter @ii[acmag]=1
ac dec 20 0.01 1e6
let ix = i(vx)
let ti = ix/(1 - ix)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
if $aliveflag
else
  let t = t*1e-6
end
set wr_singlescale
set wr_vecnames
wrdata loop.txt t
.endc
.end
