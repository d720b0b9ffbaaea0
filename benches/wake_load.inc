* ==================================================================================================
* wake_load.inc  the wake domain's load on VOUT, for the benches
* ==================================================================================================
.subckt wake_load OUT LD
* the bench's current source into LD: 1 V a uA
Rld    LD   0    1meg
* 1 uA a volt on LD; off below about 50 mV on OUT, no small-signal conductance at 0.9 V:
* an ideal sink pulled VOUT to -3 V before the regulator started (loop bench: VOUT = -4.5 V)
Bload  OUT  0    I = 1e-6*v(LD)*0.5*(1 + tanh((v(OUT) - 0.05)/0.01))
.ends wake_load
