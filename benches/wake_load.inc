* wake_load: the wake domain's load on VOUT, for the benches. Its current is set by the bench's own
* source into LD (1 V on LD is 1 uA) and falls to zero as VOUT falls below about 50 mV, as a real
* load does: an ideal sink pulled VOUT to -3 V before the regulator started and gave a loop bench
* the operating point VOUT = -4.5 V. It has no small-signal conductance at 0.9 V.
.subckt wake_load OUT LD
Rld LD 0 1meg
Bload OUT 0 I = 1e-6*v(LD)*0.5*(1 + tanh((v(OUT) - 0.05)/0.01))
.ends wake_load
