// =============================================================================
// ddcc.va  behavioural model of the DDCC
// =============================================================================
`include "constants.vams"
`include "disciplines.vams"

module ddcc_va(y1, y2, y3, x, z, ibias, vdd, vss);
    inout y1, y2, y3, x, z, ibias, vdd, vss;
    electrical y1, y2, y3, x, z, ibias, vdd, vss;
    electrical y1n, ff, comp, gate;

    // ---- input sum
    parameter real beta1      = 1.0;
    parameter real beta2      = 1.0;
    parameter real beta3      = 1.0;
    parameter real vx_offset  = 0.0;

    // ---- loop: input stage into the compensation node, output stage into X
    parameter real gm_in      = 40e-6  from (0:inf);
    parameter real c_comp     = 1e-12  from (0:inf);
    parameter real g_comp     = 0.4e-6 from (0:inf);
    parameter real c_fb       = 3e-12  from [0:inf);
    parameter real pole_gate  = 10e6   from (0:inf);
    parameter real gm_out     = 70e-6  from (0:inf);
    parameter real g_out      = 1e-6   from [0:inf);
    parameter real c_out      = 1e-12  from [0:inf);

    // ---- feedforward of the first pair's common mode
    parameter real ff_gain    = 0.0    from [0:inf);
    parameter real ff_pole    = 10e6   from (0:inf);

    // ---- Z output
    parameter real alpha      = 1.0;
    parameter real iz_short   = 0.0;
    parameter real rz         = 1e6    from (0:inf);

    // ---- bias pin and supply
    parameter real bias_offset     = 0.5;
    parameter real bias_resistance = 50e3 from (0:inf);
    parameter real supply_gain     = 10.0 from [0:inf);

    // ---- noise densities
    parameter real noise_y1   = 0.0 from [0:inf);
    parameter real noise_x    = 0.0 from [0:inf);

    real target, common, ib;

    analog begin
        // input noise in series with Y1
        V(y1n, y1) <+ white_noise(noise_y1 * noise_y1, "y1");
        target = beta1 * V(y1n, vss) - beta2 * V(y2, vss) + beta3 * V(y3, vss) + vx_offset;
        common = (V(y1n, vss) + V(y2, vss)) / 2;

        // The tail of the first pair follows its common mode, and MF1 couples
        // that into the cascode gate above ff_pole, so the loop sees it as a
        // second input. Unit-conductance state.
        I(ff) <+ V(ff);
        I(ff) <+ ddt(V(ff) - common) / (`M_TWO_PI * ff_pole);

        // compensation node, with the X current fed back through c_fb
        I(comp) <+ g_comp * V(comp) + c_comp * ddt(V(comp));
        I(comp) <+ -gm_in * (target - V(x, vss) + ff_gain * V(ff));
        I(comp) <+ c_fb * ddt(V(x, vss));

        // output device gate, one pole behind the compensation node
        I(gate) <+ V(gate) - V(comp);
        I(gate) <+ ddt(V(gate)) / (`M_TWO_PI * pole_gate);

        // output stage into X; g_out is held against the target so that X
        // sits on it with no current
        I(x, vss) <+ g_out * (V(x, vss) - target) + c_out * ddt(V(x, vss)) - gm_out * V(gate);
        I(x, vss) <+ white_noise(noise_x * noise_x, "x");

        // Z copies the output stage
        I(z, vss) <+ iz_short + V(z, vss) / rz - alpha * gm_out * V(gate);

        // bias pin as a linear diode, supply current scaled from it
        ib = (V(ibias, vss) - bias_offset) / bias_resistance;
        I(ibias, vss) <+ ib;
        I(vdd, vss) <+ supply_gain * ib;
    end
endmodule
