// ---------------------------------------------------------------------------
// anser_bb.va  baseband equivalent of the receiver front-end
// ---------------------------------------------------------------------------
// Every node is a pair (I and Q) of the complex envelope around the LO, so a
// tone at f_LO + f appears at f. On the baseband side the pair is the first
// spatial harmonic of the eight path voltages, and every current there is N
// times a path's share, so each element's own thermal noise keeps its 4kT/R
// against the source's.

`include "constants.vams"
`include "disciplines.vams"

module anser_bb(src_i, src_q, pin_i, pin_q, bb_i, bb_q, far_i, far_q);
    inout src_i, src_q, pin_i, pin_q, bb_i, bb_q, far_i, far_q;
    electrical src_i, src_q, pin_i, pin_q, bb_i, bb_q, far_i, far_q;
    electrical rf_i, rf_q, switch_i, switch_q;

    // source
    parameter real rs            = 50.0     from (0:inf);
    parameter real t_source      = 290.0    from (0:inf);

    // port: pin, series capacitor, core side
    parameter real flo           = 403.5e6  from (0:inf);
    parameter real c_pin         = 0.3e-12  from [0:inf);
    parameter real c_block       = 100e-12  from (0:inf);
    parameter real c_rf          = 1.9e-12  from [0:inf);

    // passive mixer
    parameter integer paths      = 8        from [2:inf);
    parameter real r_sw          = 5.6      from (0:inf);
    parameter real switch_noise  = 0.0      from [0:inf);

    // baseband load of one path
    parameter real r_load        = 179.0    from (0:inf);
    parameter real c_load        = 560e-12  from [0:inf);
    parameter real load_noise    = 0.0      from [0:inf);

    // LNA at its operating point
    parameter real gm            = 20e-3    from [0:inf);
    parameter real gm3           = 0.0;
    parameter real lna_noise     = 0.0      from [0:inf);

    // 0 leaves the source as the only noise
    parameter real circuit_noise = 1.0      from [0:1];

    real a, w0, fold, v2, mix_i, mix_q, lna_i, lna_q;

    analog begin
        a = sin(`M_PI / paths) / (`M_PI / paths);
        w0 = 2 * `M_PI * flo;

        // source, with its noise folded from the LO harmonics counted as added noise
        fold = 1 / (a * a) - 1;
        I(src_i, pin_i) <+ V(src_i, pin_i) / rs;
        I(src_q, pin_q) <+ V(src_q, pin_q) / rs;
        I(src_i, pin_i) <+ white_noise(4 * `P_K * t_source / rs, "source");
        I(src_q, pin_q) <+ white_noise(4 * `P_K * t_source / rs, "source");
        I(src_i, pin_i) <+ white_noise(circuit_noise * fold * 4 * `P_K * t_source / rs, "folding");
        I(src_q, pin_q) <+ white_noise(circuit_noise * fold * 4 * `P_K * t_source / rs, "folding");

        // capacitors at f_LO + f: i = C (d/dt + j w0) v
        I(pin_i) <+ c_pin * ddt(V(pin_i)) - w0 * c_pin * V(pin_q);
        I(pin_q) <+ c_pin * ddt(V(pin_q)) + w0 * c_pin * V(pin_i);
        I(pin_i, rf_i) <+ c_block * ddt(V(pin_i, rf_i)) - w0 * c_block * V(pin_q, rf_q);
        I(pin_q, rf_q) <+ c_block * ddt(V(pin_q, rf_q)) + w0 * c_block * V(pin_i, rf_i);
        I(rf_i) <+ c_rf * ddt(V(rf_i)) - w0 * c_rf * V(rf_q);
        I(rf_q) <+ c_rf * ddt(V(rf_q)) + w0 * c_rf * V(rf_i);

        // passive mixer: R_sw, then the staircase's fundamental a times the path amplitude
        mix_i = (V(rf_i) - a * V(bb_i)) / r_sw;
        mix_q = (V(rf_q) - a * V(bb_q)) / r_sw;
        I(rf_i) <+ mix_i;
        I(rf_q) <+ mix_q;
        I(bb_i) <+ -a * mix_i;
        I(bb_q) <+ -a * mix_q;

        // switch noise current, one draw through both ends of R_sw
        I(switch_i) <+ V(switch_i);
        I(switch_q) <+ V(switch_q);
        I(switch_i) <+ white_noise(circuit_noise * switch_noise, "switch");
        I(switch_q) <+ white_noise(circuit_noise * switch_noise, "switch");
        I(rf_i) <+ V(switch_i);
        I(rf_q) <+ V(switch_q);
        I(bb_i) <+ -a * V(switch_i);
        I(bb_q) <+ -a * V(switch_q);

        // LNA through the active mixer: gm and its cubic term, 3/4 gm3 |v|^2 in the envelope
        v2 = V(rf_i) * V(rf_i) + V(rf_q) * V(rf_q);
        lna_i = a * (gm + 0.75 * gm3 * v2) * V(rf_i);
        lna_q = a * (gm + 0.75 * gm3 * v2) * V(rf_q);
        I(bb_i) <+ -lna_i;
        I(bb_q) <+ -lna_q;

        // Drain noise reaches the paths through every harmonic of the staircase, so it
        // enters whole, against a times gm for the signal.
        I(bb_i) <+ white_noise(circuit_noise * lna_noise, "lna");
        I(bb_q) <+ white_noise(circuit_noise * lna_noise, "lna");

        // load: R_L to the far end, C_B to ground, N paths in parallel
        I(bb_i, far_i) <+ paths * V(bb_i, far_i) / r_load;
        I(bb_q, far_q) <+ paths * V(bb_q, far_q) / r_load;
        I(bb_i, far_i) <+ white_noise(circuit_noise * paths * load_noise, "load");
        I(bb_q, far_q) <+ white_noise(circuit_noise * paths * load_noise, "load");
        I(bb_i) <+ paths * c_load * ddt(V(bb_i));
        I(bb_q) <+ paths * c_load * ddt(V(bb_q));
    end
endmodule
