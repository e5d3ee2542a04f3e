// Phase-domain stand-in for the VCO in one band and the dividers after it, down to fb or a divided clock.
`include "disciplines.vams"
`include "constants.vams"

module vco_divider_phase(vctrl, fb, vdd, vss);
    inout vctrl, fb, vdd, vss;
    electrical vctrl, fb, vdd, vss;
    electrical slip;    // fb cycles gained on f0/ratio since t = 0

    // TUNING CURVE
    parameter real f0 = 7.68e9 from (0:inf);    // Hz at vctrl0
    parameter real vctrl0 = 0.6;
    parameter real kvco = 500e6;                // Hz/V at vctrl0
    parameter real kvco2 = 0.0;                 // Hz/V^2
    parameter integer ratio = 32 from [1:inf);
    parameter real phase0 = 0.0;                // rad at t = 0, rising fb edge at zero
    parameter real tstart = 0.0 from [0:inf);   // output held low before this time

    // TERMINALS
    parameter real cvar = 0.3e-12 from [0:inf); // varactor load on vctrl
    parameter real sharp = 30.0 from (3:inf);   // about 50 ps 10-90 % edges at 240 MHz
    parameter real rout = 100.0 from (0:inf);

    // NUMERICS
    // The slip node is scaled to a nanosecond so that its current and conductance stay near
    // those of the circuit around it.
    parameter real tunit = 1e-9 from (0:inf);
    parameter real tstep_edge = 4e-12 from (0:inf);

    real dv, fvco, start, cycles, phase, level;
    real window, half, ahead, step;

    analog begin
        dv = V(vctrl, vss) - vctrl0;
        fvco = f0 + kvco*dv + kvco2*dv*dv;

        // FREQUENCY ERROR INTEGRAL
        // The operating point has no time axis, so the slip node is held at zero there and
        // integrates from the first time step on.
        start = ($abstime > 0.0) ? 0.0 : 1.0;
        I(slip) <+ tunit*ddt(V(slip)) + start*V(slip) - (1.0 - start)*tunit*(fvco - f0)/ratio;

        // OUTPUT CLOCK
        // The large part of the phase is computed from time, not integrated, so the simulator's
        // relative tolerance never acts on it.
        cycles = f0/ratio*$abstime + V(slip) + phase0/`M_TWO_PI;
        phase = `M_TWO_PI*cycles;
        // A start inside a low half cycle keeps the release free of a step.
        level = ($abstime < tstart) ? 0.0 : 0.5*V(vdd, vss)*(1.0 + tanh(sharp*sin(phase)));
        I(fb, vss) <+ (V(fb, vss) - level)/rout;

        // EDGE RESOLUTION
        // The clock is an explicit function of time, which the truncation error estimate does not
        // see. Steps are held to tstep_edge while sharp*sin(phase) is inside +/-3, and otherwise
        // end where the next edge begins, so crossings are placed to a small fraction of a ps.
        window = asin(3.0/sharp)/`M_PI;
        half = 2.0*cycles - floor(2.0*cycles);
        if (half < window || half > 1.0 - window) begin
            step = tstep_edge;
        end else begin
            ahead = 0.5*(1.0 - window - half)*ratio/max(fvco, 0.1*f0);
            step = max(ahead, tstep_edge);
        end
        $bound_step(step);

        // VARACTOR LOAD
        I(vctrl, vss) <+ ddt(cvar*V(vctrl, vss));
    end
endmodule
