// Averaged model of the ticstart chain: ring frequency, a ladder of pump stages, detector sink, input draw

`include "constants.vams"
`include "disciplines.vams"

module ticstart_avg(vin, rail, vss);
    inout vin, rail, vss;
    electrical vin, rail, vss;

    // the pump's inner nodes, one between each pair of stages
    electrical n1, n2, n3, n4;

    localparam integer stages = 5;

    // ring
    parameter real f_ref = 9.9e3 from (0:inf);
    parameter real v_ref = 0.2 from (0:inf);
    parameter real n_ring = 1.5 from (0:inf);
    parameter real bend = 0 from (-inf:inf);

    // pump
    parameter real c_fly = 2e-12 from (0:inf);
    parameter real gain = 1 from (0:inf);
    parameter real i_leak = 0 from (-inf:inf);
    parameter real k_rout = 1 from (0:inf);
    parameter real k_drop = 0 from (-1:inf);
    parameter real c_inner = 0 from [0:inf);
    parameter real c_pump = 0 from [0:inf);

    // rail loads
    parameter real i_sat = 1e-12 from [0:inf);
    parameter real v_sat = 0.1 from (0:inf);
    parameter real g_load = 0 from [0:inf);
    parameter real i_div = 0 from [0:inf);
    parameter real v_div = 0.3 from (0:inf);
    parameter real c_load = 0 from [0:inf);

    // input draw
    parameter real c_run = 0 from [0:inf);

    real vt, x, f, voc, rout, lift, r_stage, k_stage;
    real i1, i2, i3, i4, i5;

    // A stage passes its drop through r, which grows by a share k for each volt of drop as its
    // switches saturate. A pump whose resistance falls with the drop (k below zero) stops at a
    // tenth of r far outside its fitted range.
    analog function real stage_current;
        input drop, r, k;
        real drop, r, k;
        stage_current = drop / (r * max(1 + k * abs(drop), 0.1));
    endfunction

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

        // ladder: every stage lifts its input by an equal share of voc - VIN
        lift = (voc - V(vin, vss)) / stages;
        r_stage = rout / stages;
        k_stage = k_drop * stages;
        i1 = stage_current(V(vin, vss) + lift - V(n1, vss), r_stage, k_stage);
        i2 = stage_current(V(n1, vss) + lift - V(n2, vss), r_stage, k_stage);
        i3 = stage_current(V(n2, vss) + lift - V(n3, vss), r_stage, k_stage);
        i4 = stage_current(V(n3, vss) + lift - V(n4, vss), r_stage, k_stage);
        i5 = stage_current(V(n4, vss) + lift - V(rail, vss), r_stage, k_stage);
        I(vin, n1) <+ i1;
        I(n1, n2) <+ i2;
        I(n2, n3) <+ i3;
        I(n3, n4) <+ i4;
        I(n4, rail) <+ i5;

        // The flying capacitors' charge sits on the inner nodes. Their bottom plates ride on the
        // clock, which the buffer drives from VIN, so the inner nodes follow an input step.
        I(n1, vin) <+ ddt(c_inner * V(n1, vin));
        I(n2, vin) <+ ddt(c_inner * V(n2, vin));
        I(n3, vin) <+ ddt(c_inner * V(n3, vin));
        I(n4, vin) <+ ddt(c_inner * V(n4, vin));

        // the last stage's own share, and the loads' capacitance, on the rail
        I(rail, vss) <+ ddt((c_pump + c_load) * V(rail, vss));

        // detector and stop gate: leakage that saturates, a resistive part, and the stacked divider's exponential
        I(rail, vss) <+ i_sat * (1 - limexp(-V(rail, vss) / v_sat)) + g_load * V(rail, vss)
                        + i_div * (limexp(V(rail, vss) / v_div) - 1);

        // input: the ring and buffer switch their capacitance each period, and every stage's
        // charge is lifted by the clock, which draws it from VIN
        I(vin, vss) <+ f * c_run * V(vin, vss) + i1 + i2 + i3 + i4 + i5;
    end
endmodule
