`include "disciplines.vams"
`include "constants.vams"

module ladder_transfer(c0, c1, c2, c3, c4, c5, c6, vreg);
    input c0, c1, c2, c3, c4, c5, c6;
    output vreg;
    electrical c0, c1, c2, c3, c4, c5, c6, vreg;

    // vreg = v0 + v1 k + v2 k^2 + v3 k^3 for ladder code k, then one pole
    parameter real v0 = 0.40;
    parameter real v1 = 1.7e-3;
    parameter real v2 = 0.0;
    parameter real v3 = 0.0;
    parameter real pole = 3e6 from (0:inf);
    parameter real logic_threshold = 0.35;

    real code, target, tau;

    analog begin
        code = 0.0;
        if (V(c0) > logic_threshold) code = code + 1;
        if (V(c1) > logic_threshold) code = code + 2;
        if (V(c2) > logic_threshold) code = code + 4;
        if (V(c3) > logic_threshold) code = code + 8;
        if (V(c4) > logic_threshold) code = code + 16;
        if (V(c5) > logic_threshold) code = code + 32;
        if (V(c6) > logic_threshold) code = code + 64;

        target = v0 + code * (v1 + code * (v2 + code * v3));
        tau = 1.0 / (2.0 * `M_PI * pole);
        I(vreg) <+ 1e-3 * (V(vreg) - target + tau * ddt(V(vreg)));
    end
endmodule
