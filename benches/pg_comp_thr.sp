* ==================================================================================================
* pg_comp_thr.sp  pg_comp alone: INP's rising point against INN = VREF
* ==================================================================================================
* ---- supply, RDY at 0.1 ms (10 ns edge, through 1 kOhm) ------------------------------------------
Vsup   VSUP  0     {vdd}
Rsup   VSUP  VIN   10
Vrdy   RDYS  0     pwl(0 0  100u 0  100.01u {vdd})
Rrdy   RDYS  RDY   1k

* ---- IB: 10 nA from an lvt mirror, as the core's P5 feeds IB_PG ---------------------------------
Iref   RD    0     10n
XPD    RD    RD    VIN   VIN   sky130_fd_pr__pfet_01v8_lvt  W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC    IBM   RD    VIN   VIN   sky130_fd_pr__pfet_01v8_lvt  W=4 L=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vib    IBM   IB    0

* ---- INN: VREF through the core's 49.5 MOhm and CREF; INP: the PGS tap's 4.35 MOhm ------------
Vref   VR    0     0.5
Rref   VR    INN   49.5meg
Cref   INN   0     1.8p
* INP held 30 mV low until the delay after RDY is over, then up at 10 mV/ms through 0.5 V
Vinp   VP    0     pwl(0 0.47  2.5m 0.47  8.5m 0.53)
Rinp   VP    INP   4.35meg
Xdut   VIN   0     RDY   IB    INP   INN   PG    pg_comp
Cpg    PG    0     5f

* ---- run -----------------------------------------------------------------------------------------
.control
set num_threads=1
tran 5u 8.5m
let half = 0.5 * v(vin)
meas tran t_rise when v(pg)=half rise=1
* read at the sources: PG's edge kicks INP and INN through the wiring as it rises
meas tran inp_rise find v(vp) at=t_rise
meas tran inn_rise find v(vr) at=t_rise
meas tran pg_early max v(pg) from=2.0m to=2.5m
meas tran pg_end   find v(pg) at=8.5m
let offset_mv = 1000 * (inp_rise - inn_rise)
* alive: PG low while INP is 30 mV under INN, high at the end; a failing value otherwise
if (pg_early > 0.5) | (pg_end < 1.2)
  let offset_mv = 1000
end
echo "inp_rise_v = $&inp_rise"
echo "rise_offset_mv = $&offset_mv"
.endc
.end
