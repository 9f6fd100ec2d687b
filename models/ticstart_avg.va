// Averaged model of the ticstart chain: ring frequency, Thevenin pump, detector sink, input draw

`include "constants.vams"
`include "disciplines.vams"

module ticstart_avg(vin, rail, vss);
    inout vin, rail, vss;
    electrical vin, rail, vss;

    // ring
    parameter real f_ref = 9.9e3 from (0:inf);
    parameter real v_ref = 0.2 from (0:inf);
    parameter real n_ring = 1.5 from (0:inf);
    parameter real bend = 0 from (-inf:inf);

    // pump
    parameter integer stages = 5 from [1:inf);
    parameter real c_fly = 2e-12 from (0:inf);
    parameter real gain = 1 from (0:inf);
    parameter real i_leak = 0 from (-inf:inf);
    parameter real k_rout = 1 from (0:inf);
    parameter real c_pump = 0 from [0:inf);

    // rail loads
    parameter real i_sat = 1e-12 from [0:inf);
    parameter real v_sat = 0.1 from (0:inf);
    parameter real g_load = 0 from [0:inf);
    parameter real i_div = 0 from [0:inf);
    parameter real v_div = 0.3 from (0:inf);

    // input draw
    parameter real c_run = 0 from [0:inf);

    real vt, x, f, voc, rout, ipump;

    analog begin
        vt = $vt;
        x = V(vin, vss) - v_ref;

        // subthreshold ring: its stage current, and so its frequency, goes as exp(VIN / n VT)
        f = f_ref * limexp(x / (n_ring * vt) + bend * x * x);

        // N + 1 stacked swings of VIN, less the plates' share (gain) and the charge that switch
        // leakage drains each period. An off switch leaks as 1 - exp(-VIN / VT), so the leakage
        // vanishes with VIN and the rail stays at zero before the input step.
        voc = gain * (stages + 1) * V(vin, vss)
              - stages * i_leak * (1 - limexp(-V(vin, vss) / vt)) / (f * c_fly);

        // each stage moves its charge once a period through its flying capacitor
        rout = k_rout * stages / (f * c_fly);

        // the pump is a Thevenin source into the rail
        ipump = (voc - V(rail, vss)) / rout;
        I(vss, rail) <+ ipump;

        // the charge held on the flying capacitors slows the rail like a capacitance at the output
        I(rail, vss) <+ ddt(c_pump * V(rail, vss));

        // detector and stop gate: leakage that saturates, a resistive part, and the stacked divider's exponential
        I(rail, vss) <+ i_sat * (1 - limexp(-V(rail, vss) / v_sat)) + g_load * V(rail, vss)
                        + i_div * (limexp(V(rail, vss) / v_div) - 1);

        // input: the ring and buffer switch their capacitance each period, and the pump draws N + 1 times its output
        I(vin, vss) <+ f * c_run * V(vin, vss) + (stages + 1) * ipump;
    end
endmodule
