// ----------------------------------------------------------------------------
// penlow_ota.va    Penlow OTA, behavioural transconductor
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module penlow_ota(inp, inn, out, vss);
    inout inp, inn, out, vss;
    electrical inp, inn, out, vss;
    electrical pair;

    // Figures of one OTA, from its block bench at the same corner
    parameter real gm   = 178e-6  from (0:inf);    // small-signal Gm (S)
    parameter real gm3  = -2.0e-4;                 // third-order coefficient (A/V^3)
    parameter real go   = 0.4e-6  from [0:inf);    // output conductance (S)
    parameter real co   = 30e-15  from [0:inf);    // output capacitance (F)
    parameter real ci   = 20e-15  from [0:inf);    // capacitance of each input (F)
    parameter real tau  = 0.8e-9  from [0:inf);    // excess delay, one pole (s)
    parameter real vout = 0.7;                     // output level with no current (V)

    real vd;

    analog begin
        vd = V(inp, inn);

        // Pair current, normalised to volts on a 1 S node, through the mirror pole
        I(pair, vss) <+ V(pair, vss) - (vd + gm3 / gm * vd * vd * vd);
        I(pair, vss) <+ ddt(tau * V(pair, vss));

        // Output current, conductance and capacitance
        I(out, vss) <+ -gm * V(pair, vss);
        I(out, vss) <+ go * (V(out, vss) - vout);
        I(out, vss) <+ ddt(co * V(out, vss));

        // Gate loads
        I(inp, vss) <+ ddt(ci * V(inp, vss));
        I(inn, vss) <+ ddt(ci * V(inn, vss));
    end
endmodule
