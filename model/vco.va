// tintrim ring oscillator and divider on phase
//
//   P = a0(T) + sum a_b(T) bit_b + u(T) (fine0 + 2 fine1) + s (d1_k x + d2_k x^2 + d3_k x^3),
//   x = vctrl - vdd/2, u the period of one fine unit cell,
//   one cubic for each KVCO code k (parameters dT_kK_1..3 at temperature T = t0, t1, t2)
//   x is held at or below x_top, the code's first maximum of frequency above vdd/2
//   f = (1 + vdd_sens (vsup - vdd)) / P,  or pin_hz when it is set
//   ring phase  = N fref t + rph + phi0,          d rph/dt = f - N fref,   N = 2 (8 + m)
//               (N, t, rph, f held at release as N_r, t_r, rph_r, f_r)
//   divider     theta = fref (t - t_r) + e + (frac(ring phase at t_r) - f_r latency) / N,
//               d e/dt = f/N - fref, e = 0 while divrstb is low, t_r = time of release
//   div rises where theta crosses 1, 2, 3, ...
// Coefficients a0, a, d are piecewise linear in T between t0 <= t1 <= t2, flat outside.

`include "constants.vams"
`include "disciplines.vams"

// a coefficient at the temperature weights c0, c1, c2 of t0, t1, t2
`define MIX(at0, at1, at2) (c0 * (at0) + c1 * (at1) + c2 * (at2))

module tintrim_vco(vctrl, f0, f1, f2, f3, f4, f5, f6, fine0, fine1, k0, k1, k2, m0, m1, m2,
                   divrstb, tnode, vsup, div, fmon, gnd);
    input vctrl, f0, f1, f2, f3, f4, f5, f6, fine0, fine1, k0, k1, k2, m0, m1, m2, divrstb, tnode, vsup;
    output div, fmon;
    inout gnd;
    electrical vctrl, f0, f1, f2, f3, f4, f5, f6, fine0, fine1, k0, k1, k2, m0, m1, m2;
    electrical divrstb, tnode, vsup, div, fmon, gnd;
    electrical rph, trel, rrel, nrel, lrel, dex;

    parameter real vdd = 0.7;
    parameter real fref = 250e6;
    parameter real t0 = 25.0;
    parameter real t1 = 25.0;
    parameter real t2 = 25.0;
    parameter real a0_0 = 41.667e-12;
    parameter real a0_1 = 41.667e-12;
    parameter real a0_2 = 41.667e-12;
    parameter real a0_b0 = 5e-12;
    parameter real a0_b1 = 10e-12;
    parameter real a0_b2 = 20e-12;
    parameter real a0_b3 = 40e-12;
    parameter real a0_b4 = 80e-12;
    parameter real a0_b5 = 160e-12;
    parameter real a0_b6 = 320e-12;
    parameter real a1_b0 = 5e-12;
    parameter real a1_b1 = 10e-12;
    parameter real a1_b2 = 20e-12;
    parameter real a1_b3 = 40e-12;
    parameter real a1_b4 = 80e-12;
    parameter real a1_b5 = 160e-12;
    parameter real a1_b6 = 320e-12;
    parameter real a2_b0 = 5e-12;
    parameter real a2_b1 = 10e-12;
    parameter real a2_b2 = 20e-12;
    parameter real a2_b3 = 40e-12;
    parameter real a2_b4 = 80e-12;
    parameter real a2_b5 = 160e-12;
    parameter real a2_b6 = 320e-12;
    parameter real fine_0 = 1.667e-12;
    parameter real fine_1 = 1.667e-12;
    parameter real fine_2 = 1.667e-12;
    parameter real d0_k0_1 = -21e-12, d0_k0_2 = 0, d0_k0_3 = 0;
    parameter real d0_k1_1 = -28e-12, d0_k1_2 = 0, d0_k1_3 = 0;
    parameter real d0_k2_1 = -35e-12, d0_k2_2 = 0, d0_k2_3 = 0;
    parameter real d0_k3_1 = -42e-12, d0_k3_2 = 0, d0_k3_3 = 0;
    parameter real d0_k4_1 = -49e-12, d0_k4_2 = 0, d0_k4_3 = 0;
    parameter real d0_k5_1 = -56e-12, d0_k5_2 = 0, d0_k5_3 = 0;
    parameter real d0_k6_1 = -63e-12, d0_k6_2 = 0, d0_k6_3 = 0;
    parameter real d0_k7_1 = -70e-12, d0_k7_2 = 0, d0_k7_3 = 0;
    parameter real d1_k0_1 = -21e-12, d1_k0_2 = 0, d1_k0_3 = 0;
    parameter real d1_k1_1 = -28e-12, d1_k1_2 = 0, d1_k1_3 = 0;
    parameter real d1_k2_1 = -35e-12, d1_k2_2 = 0, d1_k2_3 = 0;
    parameter real d1_k3_1 = -42e-12, d1_k3_2 = 0, d1_k3_3 = 0;
    parameter real d1_k4_1 = -49e-12, d1_k4_2 = 0, d1_k4_3 = 0;
    parameter real d1_k5_1 = -56e-12, d1_k5_2 = 0, d1_k5_3 = 0;
    parameter real d1_k6_1 = -63e-12, d1_k6_2 = 0, d1_k6_3 = 0;
    parameter real d1_k7_1 = -70e-12, d1_k7_2 = 0, d1_k7_3 = 0;
    parameter real d2_k0_1 = -21e-12, d2_k0_2 = 0, d2_k0_3 = 0;
    parameter real d2_k1_1 = -28e-12, d2_k1_2 = 0, d2_k1_3 = 0;
    parameter real d2_k2_1 = -35e-12, d2_k2_2 = 0, d2_k2_3 = 0;
    parameter real d2_k3_1 = -42e-12, d2_k3_2 = 0, d2_k3_3 = 0;
    parameter real d2_k4_1 = -49e-12, d2_k4_2 = 0, d2_k4_3 = 0;
    parameter real d2_k5_1 = -56e-12, d2_k5_2 = 0, d2_k5_3 = 0;
    parameter real d2_k6_1 = -63e-12, d2_k6_2 = 0, d2_k6_3 = 0;
    parameter real d2_k7_1 = -70e-12, d2_k7_2 = 0, d2_k7_3 = 0;
    parameter real vdd_sens = 0;
    parameter real kvco_scale = 1.0;
    parameter real pin_hz = 0;
    parameter real latency = 60e-12;
    parameter real phi0 = 0;
    parameter real trise = 20e-12;
    parameter real ttrack = 10e-12;
    parameter real tfall = 20e-12;
    parameter real step_fine = 0;
    parameter real step_coarse = 50e-12;
    parameter real step_lead = 30e-12;

    real vt, temp, w1, w2, c0, c1, c2, xv, period, f, ndiv, run, on, theta, frac_r, ring_r, ksharp;
    real rate, phase, ahead, since, gtrack, a0, ab0, ab1, ab2, ab3, ab4, ab5, ab6, unit, d1, d2, d3, disc, xtop;
    real s0, s1, s2, wk0, wk1, wk2, wk3, wk4, wk5, wk6, wk7;

    analog function real bit;
        input v, half, swing;
        real v, half, swing;
        bit = 0.5 * (1 + tanh((v - half) / swing));
    endfunction

    analog begin
        vt = 0.02 * vdd;

        // temperature weights
        temp = V(tnode, gnd);
        w1 = 0;
        w2 = 0;
        if (temp > t0 && t1 > t0)
            w1 = min(1.0, (temp - t0) / (t1 - t0));
        if (temp > t1 && t2 > t1)
            w2 = min(1.0, (temp - t1) / (t2 - t1));

        a0  = a0_0  + w1 * (a0_1  - a0_0)  + w2 * (a0_2  - a0_1);
        ab0 = a0_b0 + w1 * (a1_b0 - a0_b0) + w2 * (a2_b0 - a1_b0);
        ab1 = a0_b1 + w1 * (a1_b1 - a0_b1) + w2 * (a2_b1 - a1_b1);
        ab2 = a0_b2 + w1 * (a1_b2 - a0_b2) + w2 * (a2_b2 - a1_b2);
        ab3 = a0_b3 + w1 * (a1_b3 - a0_b3) + w2 * (a2_b3 - a1_b3);
        ab4 = a0_b4 + w1 * (a1_b4 - a0_b4) + w2 * (a2_b4 - a1_b4);
        ab5 = a0_b5 + w1 * (a1_b5 - a0_b5) + w2 * (a2_b5 - a1_b5);
        ab6 = a0_b6 + w1 * (a1_b6 - a0_b6) + w2 * (a2_b6 - a1_b6);
        unit = fine_0 + w1 * (fine_1 - fine_0) + w2 * (fine_2 - fine_1);

        // the tuning cubic of the KVCO code, blended over the bits while they switch
        c0 = 1 - w1;
        c1 = w1 - w2;
        c2 = w2;
        s0 = bit(V(k0, gnd), vdd / 2, vt);
        s1 = bit(V(k1, gnd), vdd / 2, vt);
        s2 = bit(V(k2, gnd), vdd / 2, vt);
        wk0 = (1 - s2) * (1 - s1) * (1 - s0);
        wk1 = (1 - s2) * (1 - s1) * s0;
        wk2 = (1 - s2) * s1 * (1 - s0);
        wk3 = (1 - s2) * s1 * s0;
        wk4 = s2 * (1 - s1) * (1 - s0);
        wk5 = s2 * (1 - s1) * s0;
        wk6 = s2 * s1 * (1 - s0);
        wk7 = s2 * s1 * s0;
        d1 = wk0 * `MIX(d0_k0_1, d1_k0_1, d2_k0_1) + wk1 * `MIX(d0_k1_1, d1_k1_1, d2_k1_1)
           + wk2 * `MIX(d0_k2_1, d1_k2_1, d2_k2_1) + wk3 * `MIX(d0_k3_1, d1_k3_1, d2_k3_1)
           + wk4 * `MIX(d0_k4_1, d1_k4_1, d2_k4_1) + wk5 * `MIX(d0_k5_1, d1_k5_1, d2_k5_1)
           + wk6 * `MIX(d0_k6_1, d1_k6_1, d2_k6_1) + wk7 * `MIX(d0_k7_1, d1_k7_1, d2_k7_1);
        d2 = wk0 * `MIX(d0_k0_2, d1_k0_2, d2_k0_2) + wk1 * `MIX(d0_k1_2, d1_k1_2, d2_k1_2)
           + wk2 * `MIX(d0_k2_2, d1_k2_2, d2_k2_2) + wk3 * `MIX(d0_k3_2, d1_k3_2, d2_k3_2)
           + wk4 * `MIX(d0_k4_2, d1_k4_2, d2_k4_2) + wk5 * `MIX(d0_k5_2, d1_k5_2, d2_k5_2)
           + wk6 * `MIX(d0_k6_2, d1_k6_2, d2_k6_2) + wk7 * `MIX(d0_k7_2, d1_k7_2, d2_k7_2);
        d3 = wk0 * `MIX(d0_k0_3, d1_k0_3, d2_k0_3) + wk1 * `MIX(d0_k1_3, d1_k1_3, d2_k1_3)
           + wk2 * `MIX(d0_k2_3, d1_k2_3, d2_k2_3) + wk3 * `MIX(d0_k3_3, d1_k3_3, d2_k3_3)
           + wk4 * `MIX(d0_k4_3, d1_k4_3, d2_k4_3) + wk5 * `MIX(d0_k5_3, d1_k5_3, d2_k5_3)
           + wk6 * `MIX(d0_k6_3, d1_k6_3, d2_k6_3) + wk7 * `MIX(d0_k7_3, d1_k7_3, d2_k7_3);

        // The fit weights the window's outer trip points and reaches vdd/2 +- (3 vdd/14 + 13 mV)
        // at a low weight. Beyond that the cubic can turn over, which makes a loop at the rail
        // latch there. Varactor capacitance only moves one way with vctrl, so the
        // period is held at its minimum above the turning point x_top.
        disc = d2 * d2 - 3 * d1 * d3;
        xtop = vdd / 2;
        if (d1 < 0 && disc >= 0 && d2 + sqrt(max(disc, 0.0)) > 0)
            xtop = min(vdd / 2, -d1 / (d2 + sqrt(max(disc, 0.0))));

        // ring period
        xv = min(max(V(vctrl, gnd) - vdd / 2, -vdd / 2), xtop);
        period = a0
            + ab0 * bit(V(f0, gnd), vdd / 2, vt) + ab1 * bit(V(f1, gnd), vdd / 2, vt)
            + ab2 * bit(V(f2, gnd), vdd / 2, vt) + ab3 * bit(V(f3, gnd), vdd / 2, vt)
            + ab4 * bit(V(f4, gnd), vdd / 2, vt) + ab5 * bit(V(f5, gnd), vdd / 2, vt)
            + ab6 * bit(V(f6, gnd), vdd / 2, vt)
            + unit * (bit(V(fine0, gnd), vdd / 2, vt) + 2 * bit(V(fine1, gnd), vdd / 2, vt))
            + kvco_scale * (d1 * xv + d2 * xv * xv + d3 * xv * xv * xv);

        // Far outside the fit the cubic can reach zero, so the period is floored at a0/2.
        period = max(period, 0.5 * a0);
        if (pin_hz > 0)
            f = pin_hz;
        else
            f = (1 + vdd_sens * (V(vsup, gnd) - vdd)) / period;

        ndiv = 2 * (8 + bit(V(m0, gnd), vdd / 2, vt) + 2 * bit(V(m1, gnd), vdd / 2, vt)
                    + 4 * bit(V(m2, gnd), vdd / 2, vt));
        // The divider output is enabled above 0.65 vdd and the release values track below
        // 0.35 vdd, so a tracked value that wraps never reaches the output.
        run = bit(V(divrstb, gnd), 0.35 * vdd, vt);
        on = bit(V(divrstb, gnd), 0.65 * vdd, vt);

        // ring phase beyond N fref t, in cycles
        I(rph, gnd) <+ 1e-12 * ddt(V(rph, gnd)) - 1e-12 * (f - ndiv * fref) + 1e-15 * V(rph, gnd);

        // Release time (ns), ring phase and N are tracked while the divider is held, with a
        // time constant of ttrack. A faster one makes the solver resolve a jump of the whole
        // time since the last release in femtoseconds. The ramp lags by exactly ttrack, which
        // is added back below.
        gtrack = 1e-12 / ttrack;
        I(trel, gnd) <+ 1e-12 * ddt(V(trel, gnd)) + gtrack * (1 - run) * (V(trel, gnd) - 1e9 * $abstime)
                        + 1e-15 * V(trel, gnd);
        I(rrel, gnd) <+ 1e-12 * ddt(V(rrel, gnd)) + gtrack * (1 - run) * (V(rrel, gnd) - V(rph, gnd))
                        + 1e-15 * V(rrel, gnd);
        I(nrel, gnd) <+ 1e-12 * ddt(V(nrel, gnd)) + gtrack * (1 - run) * (V(nrel, gnd) - ndiv)
                        + 1e-15 * V(nrel, gnd);

        // The restart latency in ring cycles is held at release too. Taken at the running
        // frequency, a code step moved theta back by f latency / N, and a step landing on a
        // divider edge (tracking steps come on reference edges, where a locked divider's edges
        // sit) gave a second edge 2 ps after the first.
        I(lrel, gnd) <+ 1e-12 * ddt(V(lrel, gnd)) + gtrack * (1 - run) * (V(lrel, gnd) - f * latency)
                        + 1e-15 * V(lrel, gnd);

        // divider phase beyond fref (t - t_r), zero while held
        I(dex, gnd) <+ 1e-12 * ddt(V(dex, gnd)) - 1e-12 * run * (f / ndiv - fref)
                       + gtrack * (1 - run) * V(dex, gnd) + 1e-15 * V(dex, gnd);

        // Only held values enter the restart phase, so a code that moves while the divider
        // runs cannot wrap it.
        ring_r = V(nrel, gnd) * fref * (1e-9 * V(trel, gnd) + ttrack) + V(rrel, gnd) + phi0;
        frac_r = ring_r - floor(ring_r);
        theta = fref * ($abstime - 1e-9 * V(trel, gnd) - ttrack) + V(dex, gnd) + (frac_r - V(lrel, gnd)) / ndiv;

        // The first cycle after release is blanked: theta starts near 0, where the square is high.
        // Rising and falling edges have their own 10-90 % times.
        ksharp = 2.197 / (`M_TWO_PI * fref * tfall)
                 + (2.197 / (`M_TWO_PI * fref * trise) - 2.197 / (`M_TWO_PI * fref * tfall))
                   * 0.5 * (1 + tanh(4 * cos(`M_TWO_PI * theta)));
        V(div, gnd) <+ vdd * on * 0.5 * (1 + tanh(40 * (theta - 0.75)))
                       * 0.5 * (1 + tanh(ksharp * sin(`M_TWO_PI * theta)));
        V(fmon, gnd) <+ 1e-9 * f;

        // For transistor stages on div: steps of step_fine from step_lead before each edge
        // (rising at whole theta, falling halfway) to step_lead after it, and no step into
        // that window. A long step that lands in their switching never converges again.
        if (step_fine > 0) begin
            rate = max(f / ndiv, 0.5 * fref);
            phase = theta - floor(theta);
            if (phase < 0.5) begin
                ahead = (0.5 - phase) / rate;
                since = phase / rate;
            end else begin
                ahead = (1 - phase) / rate;
                since = (phase - 0.5) / rate;
            end
            if (ahead < step_lead || since < step_lead)
                $bound_step(step_fine);
            else
                $bound_step(max(step_fine, min(step_coarse, ahead - step_lead)));
        end
    end
endmodule


// Pump, hold, vwin and clock gate of the behavioural loop, in one compiled module
// because B-sources cost several times as much per iteration.
//   pump   I into vctrl = cpen s(isel) (i_up up - i_dn dn) / vdd,  s = 1, 3/4, 1/2, 1/3
//   hold   vctrl and C1's top plate pulled to the tap of vtap: 00 tap_hold, 01 tap_low, 10 tap_high,
//          11 tap_fine
//   vwin   vhi above vwin_high, vlo below vwin_low, with offset and hysteresis
//   gate   gy counts ring cycles up to gate_cycles while clk_en is high and back to 0 while
//          it is low; the gate opens at the top and closes at the bottom
module tintrim_loop(up, dn, cpen, isel0, isel1, hold, vtap0, vtap1, clk_en, fmon,
                    vctrl, c1top, vhi, vlo, gate, gnd);
    input up, dn, cpen, isel0, isel1, hold, vtap0, vtap1, clk_en, fmon;
    inout vctrl, c1top, gnd;
    output vhi, vlo, gate;
    electrical up, dn, cpen, isel0, isel1, hold, vtap0, vtap1, clk_en, fmon;
    electrical vctrl, c1top, vhi, vlo, gate, gnd;
    electrical hiq, loq, gy, gq;

    parameter real vdd = 0.7;
    parameter real i_up = 45e-6;
    parameter real i_dn = 45e-6;
    parameter real hold_r = 2e3;
    parameter real tap_hold = 0.35;
    parameter real tap_low = 0.3;
    parameter real tap_high = 0.4;
    parameter real tap_fine = 0.35;
    parameter real vwin_low = 0.2;
    parameter real vwin_high = 0.5;
    parameter real vwin_offset = 0;
    parameter real vwin_hyst = 5e-3;
    parameter real gate_cycles = 2;

    real s0, s1, scale, room_up, room_dn, tap0, tap1, tap, h, high, low, en;

    analog begin
        s0 = V(isel0, gnd) / vdd;
        s1 = V(isel1, gnd) / vdd;
        scale = (1 - s0) * (1 - s1) + 0.75 * s0 * (1 - s1) + 0.5 * (1 - s0) * s1 + s0 * s1 / 3;
        // the sources run out of headroom within 50 mV of vdd and the sinks within 50 mV of ground
        room_up = 0.5 * (1 + tanh((vdd - 0.05 - V(vctrl, gnd)) / 0.02));
        room_dn = 0.5 * (1 + tanh((V(vctrl, gnd) - 0.05) / 0.02));
        I(vctrl, gnd) <+ -V(cpen, gnd) / vdd * scale
            * (i_up * room_up * V(up, gnd) - i_dn * room_dn * V(dn, gnd)) / vdd;

        tap0 = V(vtap0, gnd) / vdd;
        tap1 = V(vtap1, gnd) / vdd;
        tap = (1 - tap1) * ((1 - tap0) * tap_hold + tap0 * tap_low) + tap1 * ((1 - tap0) * tap_high + tap0 * tap_fine);
        h = V(hold, gnd) / vdd;
        I(vctrl, gnd) <+ h * (V(vctrl, gnd) - tap) / hold_r;
        I(c1top, gnd) <+ h * (V(c1top, gnd) - tap) / hold_r;

        // comparators latch through their own 10 ps RC
        high = vwin_high;
        low = vwin_low;
        I(hiq, gnd) <+ 10f * ddt(V(hiq, gnd)) + (V(hiq, gnd) - vdd * 0.5 * (1 + tanh(
            (V(c1top, gnd) + vwin_offset - high + vwin_hyst * V(hiq, gnd) / vdd) / 1m))) / 1k;
        I(loq, gnd) <+ 10f * ddt(V(loq, gnd)) + (V(loq, gnd) - vdd * 0.5 * (1 + tanh(
            (low - V(c1top, gnd) - vwin_offset + vwin_hyst * V(loq, gnd) / vdd) / 1m))) / 1k;
        V(vhi, gnd) <+ V(hiq, gnd);
        V(vlo, gnd) <+ V(loq, gnd);

        en = V(clk_en, gnd) / vdd;
        I(gy, gnd) <+ 1p * ddt(V(gy, gnd)) + 1e-12 * V(gy, gnd) - 1p * 1e9 * V(fmon, gnd)
            * (en * 0.5 * (1 - tanh((V(gy, gnd) - gate_cycles) / 0.02))
               - (1 - en) * 0.5 * (1 + tanh(V(gy, gnd) / 0.02)));
        I(gq, gnd) <+ 10f * ddt(V(gq, gnd)) + (V(gq, gnd) - vdd * 0.5 * (1 + tanh(
            (V(gy, gnd) - (gate_cycles - 0.05) + V(gq, gnd) / vdd * (gate_cycles - 0.1)) / 0.01))) / 1k;
        V(gate, gnd) <+ V(gq, gnd);
    end
endmodule
