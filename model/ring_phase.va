`include "disciplines.vams"
`include "constants.vams"

module ring_phase(vreg, band0, band1, inj, ring, tap, x7, phase);
    input vreg, band0, band1, inj;
    output ring, tap, x7, phase;
    electrical vreg, band0, band1, inj, ring, tap, x7, phase;
    electrical drift;

    // tuning curve per band, f = c0 + c1 x + c2 x^2 + c3 x^3 with x = vreg - vcentre
    parameter real vcentre = 0.51;
    parameter real b0c0 = 400e6;
    parameter real b0c1 = 0.0;
    parameter real b0c2 = 0.0;
    parameter real b0c3 = 0.0;
    parameter real b1c0 = 460e6;
    parameter real b1c1 = 0.0;
    parameter real b1c2 = 0.0;
    parameter real b1c3 = 0.0;
    parameter real b2c0 = 520e6;
    parameter real b2c1 = 0.0;
    parameter real b2c2 = 0.0;
    parameter real b2c3 = 0.0;
    parameter real b3c0 = 600e6;
    parameter real b3c1 = 0.0;
    parameter real b3c2 = 0.0;
    parameter real b3c3 = 0.0;
    parameter real fmin = 10e6 from (0:inf);
    parameter real logic_threshold = 0.35;

    // injection
    parameter real beta = 0.3 from [0:1);
    parameter real pulse_width = 51e-12 from (0:inf);
    parameter real inj_high = 1.0 from (0:inf);

    // phase bookkeeping
    parameter real fnominal = 560e6 from (0:inf);
    parameter real tap_lead = 0.0142857;
    parameter real phase0 = 0.0;

    real x, f, gain, cycles, pull;
    integer band;

    analog begin
        band = 0;
        if (V(band0) > logic_threshold) band = band + 1;
        if (V(band1) > logic_threshold) band = band + 2;

        x = V(vreg) - vcentre;
        case (band)
            0: f = b0c0 + x * (b0c1 + x * (b0c2 + x * b0c3));
            1: f = b1c0 + x * (b1c1 + x * (b1c2 + x * b1c3));
            2: f = b2c0 + x * (b2c1 + x * (b2c2 + x * b2c3));
            default: f = b3c0 + x * (b3c1 + x * (b3c2 + x * b3c3));
        endcase
        if (f < fmin) f = fmin;

        // The phase is kept as its drift from fnominal * t, so the solved state stays
        // a few cycles in size and keeps its resolution over a long run.
        cycles = fnominal * $abstime + V(drift) + phase0;

        // A pulse of width pulse_width scales the error by exp(-gain * pulse_width),
        // which is 1 - beta for small errors.
        gain = -ln(1.0 - beta) / pulse_width;
        pull = gain * (V(inj) / inj_high) * sin(2.0 * `M_PI * cycles) / (2.0 * `M_PI);

        I(drift) <+ 1e-9 * (ddt(V(drift)) - (f - fnominal) + pull);

        V(ring) <+ sin(2.0 * `M_PI * cycles);
        V(tap) <+ sin(2.0 * `M_PI * (cycles + tap_lead));
        V(x7) <+ sin(2.0 * `M_PI * 7.0 * cycles);
        V(phase) <+ V(drift) + phase0;
    end
endmodule
