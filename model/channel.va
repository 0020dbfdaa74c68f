// Charge channel model

`include "constants.vams"
`include "disciplines.vams"

module channel_model(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical sense, amp, fb, gate, stack, reset, pz, integrator, ota;

    // detector and reset
    parameter real ileak = 0.5e-9 from [0:inf);
    parameter real ipedestal = 30e-12 from [0:inf);
    parameter real ireset = 0.53e-9 from (0:inf);
    parameter real nut = 0.035 from (0:inf);
    parameter real conductance_exponent = 0.9 from [0:1);
    parameter real reset_excess = 1.0 from [0:inf);
    parameter real coupling = 0.4 from [0:1);
    parameter real tau_gate = 5e-3 from (0:inf);
    parameter real tau_stack = 0.2e-6 from (0:inf);

    // preamplifier
    parameter real cf = 25e-15 from (0:inf);
    parameter real cin = 0.2e-12 from [0:inf);
    parameter real gain = 1e4 from (0:inf);
    parameter real tau_amp = 1e-6 from (0:inf);
    parameter real vin_rest = 1.2;
    parameter real vfb_rest = 0.55;

    // pole-zero network
    parameter real c1 = 1.25e-12 from (0:inf);
    parameter real npz = 53.5 from (0:inf);
    parameter real gpz = 10e-9 from [0:inf);
    parameter real cpz = 0.3e-12 from [0:inf);
    parameter real vpz_rest = 0.85;

    // shaper
    parameter real r1 = 633e3 from (0:inf);
    parameter real r2 = 2.65e6 from (0:inf);
    parameter real tau2 = 0.8e-6 from (0:inf);
    parameter real tau3 = 10e-9 from (0:inf);
    parameter real tau_zero = -10e-9;
    parameter real compression2 = 0;
    parameter real compression3 = 0;
    parameter real vsum = 0.85;

    // noise densities
    parameter real series_white = 1e-17 from [0:inf);
    parameter real series_flicker = 1e-12 from [0:inf);
    parameter real flicker_exponent = 1.0 from (0:inf);
    parameter real shaper_noise = 3e-26 from [0:inf);

    real overdrive, drive, ifb, ipz, ir1, swing;

    analog begin
        // Integrate the detector current on Cf
        I(vss, in) <+ ileak + ipedestal;
        I(vss, in) <+ white_noise(2 * `P_Q * ileak, "leakage");
        I(in, vss) <+ cin * ddt(V(in, vss));
        I(in, fb) <+ cf * ddt(V(in, fb));
        V(sense, in) <+ white_noise(series_white, "series_white");
        V(sense, in) <+ flicker_noise(series_flicker, flicker_exponent, "series_flicker");
        I(amp, vss) <+ V(amp, vss) - gain * (V(sense, vss) - vin_rest);
        I(amp, vss) <+ ddt(tau_amp * V(amp, vss));
        V(fb, vss) <+ vfb_rest - V(amp, vss);

        // Couple fb onto the filtered reset gate above the filter's corner
        I(gate, vss) <+ ddt(V(gate, vss) - coupling * V(fb, vss)) + V(gate, vss) / tau_gate;

        // Discharge Cf through the reset, exponential in weak inversion below
        // the rest current and with a conductance that grows as the current to
        // the power conductance_exponent above it, towards moderate inversion
        overdrive = V(gate, vss) + vfb_rest - V(fb, vss);
        if (overdrive > 0)
            drive = pow(1 + (1 - conductance_exponent) * overdrive / nut,
                        1 / (1 - conductance_exponent));
        else
            drive = exp(overdrive / nut);

        // Delay it by the stacks' middle nodes, two poles whose time constant
        // falls as the current rises, with the log of the current as state
        I(stack, vss) <+ ddt(V(stack, vss)) - (drive - limexp(V(stack, vss))) / tau_stack;
        I(reset, vss) <+ ddt(V(reset, vss)) - (limexp(V(stack, vss)) - limexp(V(reset, vss))) / tau_stack;
        ifb = ireset * limexp(V(reset, vss));
        I(in, fb) <+ ifb;
        I(in, fb) <+ white_noise(2 * `P_Q * reset_excess * ifb, "reset");

        // Pass npz times the reset current and the C1 current to the shaper
        ipz = npz * ifb;
        I(pz, fb) <+ ipz;
        I(pz, fb) <+ c1 * ddt(V(pz, fb));
        I(pz, vss) <+ gpz * (V(pz, vss) - vpz_rest) + cpz * ddt(V(pz, vss));
        ir1 = (V(pz, vss) - vsum) / r1;
        I(pz, vss) <+ ir1;

        // Shape with the measured integrator, OTA pole and feedforward zero
        I(integrator, vss) <+ V(integrator, vss) - r2 * ir1;
        I(integrator, vss) <+ ddt(tau2 * V(integrator, vss));
        I(integrator, vss) <+ white_noise(r2 * r2 * shaper_noise, "shaper");
        I(ota, vss) <+ V(ota, vss) - V(integrator, vss);
        I(ota, vss) <+ ddt(tau3 * V(ota, vss));

        // Bend the output as the OTA runs out of headroom towards vdd
        swing = -V(ota, vss) - tau_zero * ddt(V(ota, vss));
        V(out, vss) <+ vsum + swing + compression2 * swing * swing
                       + compression3 * swing * swing * swing;
    end
endmodule
