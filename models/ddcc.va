// =============================================================================
// ddcc.va  behavioural model of the DDCC
// =============================================================================
`include "constants.vams"
`include "disciplines.vams"

module ddcc_va(y1, y2, y3, x, z, ibias, vdd, vss);
    inout y1, y2, y3, x, z, ibias, vdd, vss;
    electrical y1, y2, y3, x, z, ibias, vdd, vss;
    electrical y1n, lag, tail, ring, slope, xi, iz;

    // ---- voltage transfer to X
    parameter real beta1      = 1.0;
    parameter real beta2      = 1.0;
    parameter real beta3      = 1.0;
    parameter real vx_offset  = 0.0;
    parameter real pole       = 2e6   from (0:inf);
    parameter real zero       = 4e6   from (0:inf);
    parameter real pole_high  = 20e6  from (0:inf);
    parameter real natural    = 10e6  from (0:inf);
    parameter real quality    = 0.5   from (0:inf);
    parameter real rx         = 100.0 from (0:inf);

    // ---- current transfer to Z
    parameter real alpha      = 1.0;
    parameter real iz_short   = 0.0;
    parameter real rz         = 1e6   from (0:inf);
    parameter real pole_z     = 10e6  from (0:inf);

    // ---- bias pin and supply
    parameter real bias_offset     = 0.5;
    parameter real bias_resistance = 50e3 from (0:inf);
    parameter real supply_gain     = 10.0 from [0:inf);

    // ---- noise densities
    parameter real noise_y1   = 0.0 from [0:inf);
    parameter real noise_x    = 0.0 from [0:inf);

    real vin, ix, ib;

    analog begin
        // input noise in series with Y1
        V(y1n, y1) <+ white_noise(noise_y1 * noise_y1, "y1");

        // pole and zero, a second real pole, then a complex pair in state form
        // (slope = dV(ring)/dt / natural), each stage a unit conductance
        vin = beta1 * V(y1n, vss) - beta2 * V(y2, vss) + beta3 * V(y3, vss) + vx_offset;
        I(lag) <+ V(lag) - vin;
        I(lag) <+ ddt(V(lag)) / (`M_TWO_PI * pole) - ddt(vin) / (`M_TWO_PI * zero);
        I(tail) <+ V(tail) - V(lag);
        I(tail) <+ ddt(V(tail)) / (`M_TWO_PI * pole_high);
        I(slope) <+ V(slope);
        I(slope) <+ -ddt(V(ring)) / (`M_TWO_PI * natural);
        I(ring) <+ V(ring) - V(tail) + V(slope) / quality;
        I(ring) <+ ddt(V(slope)) / (`M_TWO_PI * natural);

        // X follows through rx, and its current is sensed in that branch
        V(xi, vss) <+ V(ring);
        I(x, xi) <+ V(x, xi) / rx;
        I(x, vss) <+ white_noise(noise_x * noise_x, "x");
        ix = V(x, xi) / rx;

        // Z copies the X current through one pole, state in microamperes
        I(iz) <+ V(iz) - 1e6 * ix;
        I(iz) <+ ddt(V(iz)) / (`M_TWO_PI * pole_z);
        I(z, vss) <+ iz_short + alpha * 1e-6 * V(iz) + V(z, vss) / rz;

        // bias pin as a linear diode, supply current scaled from it
        ib = (V(ibias, vss) - bias_offset) / bias_resistance;
        I(ibias, vss) <+ ib;
        I(vdd, vss) <+ supply_gain * ib;
    end
endmodule
