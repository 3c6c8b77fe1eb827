// Time-step guard for transistor benches driven by ideal edge sources
//
// BSIM-CMG through OSDI has no voltage limiting, and ngspice starts a retried time point from
// the iterate that failed. A long step that lands in a switching edge therefore diverges, and
// every shorter retry diverges again until "timestep too small". The guard bounds the step to
// `fine` while input a or b is between the rails and for about `hold` after, and to `coarse`
// elsewhere. Source corners are breakpoints, so the first step of every edge is short anyway.

`include "disciplines.vams"

module tintrim_step(a, b, gnd);
    input a, b;
    inout gnd;
    electrical a, b, gnd;
    electrical busy;

    parameter real vdd = 0.7;
    parameter real fine = 2e-12;
    parameter real coarse = 50e-12;
    parameter real hold = 150e-12;

    real active;

    analog function real between;
        input x;
        real x;
        between = 0.5 * (1 + tanh((x - 0.02) / 0.005)) * 0.5 * (1 + tanh((0.98 - x) / 0.005));
    endfunction

    analog begin
        active = max(between(V(a, gnd) / vdd), between(V(b, gnd) / vdd));

        // busy charges to 1 within a few ps of an edge and decays with hold / 2,
        // so it stays above 0.135 for about hold
        I(busy, gnd) <+ 1e-12 * ddt(V(busy, gnd)) + 2e-12 / hold * V(busy, gnd)
                        - 0.5 * active * (1 - V(busy, gnd));

        if (V(busy, gnd) > 0.135)
            $bound_step(fine);
        else
            $bound_step(coarse);
    end
endmodule
