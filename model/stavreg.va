// =================================================================================================
// stavreg.va  behavioural model of the whole IP
// =================================================================================================
`include "disciplines.vams"
`include "constants.vams"

module stavreg(VIN, GND, EN, VOUT, PG);
    inout VIN, GND, EN, VOUT, PG;
    electrical VIN, GND, EN, VOUT, PG;
    electrical g;                          // pass gate
    electrical ks, ko, vr, pd, hy;         // states: core start, REF_OK, VREF, PG delay, PG comparator

    // ---- reference: VREF(T) = v0 + a1*dT + a2*dT^2 ----------------------------------------------
    parameter real v0      = 0.5;          // V, at t0
    parameter real t0      = 27;           // C
    parameter real a1      = 0;            // V/K
    parameter real a2      = 0;            // V/K^2
    parameter real t_start = 50e-6;        // s, EN to the core's current
    parameter real tau_ref = 100e-6;       // s, VREF rise once the core runs
    parameter real t_refok = 150e-6;       // s, EN to RDY (REF_OK, then UV_OK)
    // ---- regulator ------------------------------------------------------------------------------
    parameter real gm      = 0.17e-6;      // S, ldo_ea
    parameter real vos     = 0;            // V, ldo_ea input offset (FB where its output is zero, less REF)
    parameter real isink   = 40e-9;        // A, ldo_ea's largest pull on GATE (slew)
    parameter real isrc    = 40e-9;        // A, ldo_ea's largest push on GATE
    parameter real cc      = 15e-12;       // F, compensation, VOUT to CX
    parameter real cg      = 3e-12;        // F, GATE to VIN
    parameter real ip1     = 1e-6;         // A, pass current at vsg1
    parameter real vsg1    = 0.6;          // V
    parameter real np      = 1.4;          // pass slope factor
    parameter real imax    = 100e-6;       // A, pass current fully on
    parameter real beta    = 0.5512;       // FB/VOUT
    parameter real rdiv    = 18e6;         // ohm
    parameter real cout    = 100e-12;      // F, cout_mos
    // ---- power-good -----------------------------------------------------------------------------
    parameter real t_pg    = 1e-3;         // s, RDY to the end of PG's delay
    parameter real vpg_r   = 0.845;        // V at VOUT, rising, with VREF settled
    parameter real vpg_f   = 0.73;         // V at VOUT, falling
    // ---- currents -------------------------------------------------------------------------------
    parameter real iq_on   = 150e-9;       // A, enabled, besides the pass device's current
    parameter real i_off   = 1e-9;         // A, EN low
    // ---- smoothing (numerical, not fitted) ------------------------------------------------------
    parameter real w_log   = 0.02;         // logic-level step width, V
    parameter real tau_rst = 2e-6;         // s, reset of a delay state
    parameter real w_rdy   = 2e-6;         // s, RDY's step width at its delay state's crossing
    parameter real tau_cmp = 5e-6;         // s, comparator
    parameter real g_clamp = 1e-4;         // S, GATE clamp while RDY is low
    parameter real r_pg    = 10e3;         // ohm, PG driver

    real vin, e, refok, rdy, tc, vref_t, x, iea, vsg, vds, iexp, ipass, vth, pgon, thr;

    analog function real sstep;            // smooth step, 0 -> 1 at x = 0
        input x, w;
        real x, w;
        sstep = 0.5 * (1 + tanh(x / w));
    endfunction

    analog function real rc_tau;           // delay state: charge in tau, reset fast
        input drive, tau, trst;
        real drive, tau, trst;
        rc_tau = trst + (tau - trst) * drive;
    endfunction

    analog begin
        vin    = V(VIN, GND);
        tc     = $temperature - `P_CELSIUS0;
        vref_t = v0 + a1 * (tc - t0) + a2 * (tc - t0) * (tc - t0);

        // enable, core, REF_OK, RDY: a delay is an RC state that crosses 1 - 1/e at tau
        e      = sstep(V(EN, GND) - 0.5 * vin, w_log * max(vin, 0.5));
        I(ks, GND) <+ V(ks, GND) - e + rc_tau(e, t_start, tau_rst) * ddt(V(ks, GND));
        I(ko, GND) <+ V(ko, GND) - e + rc_tau(e, t_refok, tau_rst) * ddt(V(ko, GND));
        // RDY's step is set in time, not in volts: the clamp holds GATE until rdy is nearly 1, and
        // with the lock-out's timer in t_refok (1.2-1.35 ms) a 20 mV width held it 0.3 ms longer
        refok  = sstep(V(ko, GND) - (1 - exp(-1)), exp(-1) * w_rdy / t_refok);
        rdy    = e * refok;

        // VREF: tau_ref * dVREF/dt = core * VREF(T) - VREF
        I(vr, GND) <+ V(vr, GND) - sstep(V(ks, GND) - (1 - exp(-1)), w_log) * vref_t
                      + tau_ref * ddt(V(vr, GND));

        // ldo_ea: tanh transconductor, its limits the slew currents; tail off while RDY is low.
        // Cascode compensation: Cc's current from VOUT reaches GATE through the cascode at CX
        x      = gm * (V(vr, GND) + vos - beta * V(VOUT, GND));
        if (x > 0) iea = isink * tanh(x / isink);
        else       iea = isrc * tanh(x / isrc);
        I(g, GND)   <+ rdy * iea;
        I(VIN, g)   <+ ddt(cg * V(VIN, g)) + (1 - rdy) * g_clamp * V(VIN, g);
        I(GND, g)   <+ ddt(cc * V(VOUT, GND));
        I(VOUT, GND) <+ ddt(cc * V(VOUT, GND));

        // pass PMOS: exponential below imax, drain factor 1 - exp(-Vsd/VT)
        vth    = $vt;
        vsg    = V(VIN, g);
        vds    = V(VIN, VOUT);
        iexp   = ip1 * exp(min((vsg - vsg1) / (np * vth), 40));
        ipass  = 1 / (1 / iexp + 1 / imax) * (1 - exp(-max(vds, -0.1) / vth));
        I(VIN, VOUT) <+ ipass;

        // divider and cout_mos
        I(VOUT, GND) <+ V(VOUT, GND) / rdiv + ddt(cout * V(VOUT, GND));

        // PG: comparator on VOUT against thresholds that scale with VREF, hysteresis state hy
        thr    = (vpg_r - V(hy, GND) * (vpg_r - vpg_f)) * V(vr, GND) / max(vref_t, 1e-3);
        I(hy, GND) <+ V(hy, GND) - rdy * sstep(V(VOUT, GND) - thr, 2e-3) + tau_cmp * ddt(V(hy, GND));
        I(pd, GND) <+ V(pd, GND) - rdy + rc_tau(rdy, t_pg, tau_rst) * ddt(V(pd, GND));
        pgon   = rdy * V(hy, GND) * sstep(V(pd, GND) - (1 - exp(-1)), w_log);
        I(PG, GND) <+ (V(PG, GND) - pgon * vin) / r_pg;

        // input current: bias and leakage besides the pass device
        I(VIN, GND) <+ e * iq_on + (1 - e) * i_off;
    end
endmodule
