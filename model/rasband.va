`include "constants.vams"
`include "disciplines.vams"

module rasband_model(vdd, vss, inp, inn, outp, outn, tankp, tankn);
    inout vdd, vss, inp, inn, outp, outn, tankp, tankn;
    electrical vdd, vss, inp, inn, outp, outn, tankp, tankn;
    electrical gatep, gaten;
    branch (tankp, vdd) coilp;
    branch (tankn, vdd) coiln;

    // mode, as the pins read it: band1 band0 = 00 2.1 GHz, 01 1.9 GHz, 11 1.8 GHz, 10 spare
    parameter integer band0 = 0 from [0:1];
    parameter integer band1 = 0 from [0:1];
    parameter integer lowgain = 0 from [0:1];

    // input, per half
    parameter real rin = 100 from (0:inf);
    parameter real cin = 0 from [0:inf);

    // transconductance, i = gm v - g3 v^3
    parameter real gm = 40m from (0:inf);
    parameter real g3 = 0;

    // coil, series L and R
    parameter real lcoil = 6n from (0:inf);
    parameter real rcoil = 9 from [0:inf);

    // tank capacitance and conductance of each band
    parameter real c_2g1 = 0.9p from (0:inf);
    parameter real g_2g1 = 0 from [0:inf);
    parameter real c_1g9 = 1.1p from (0:inf);
    parameter real g_1g9 = 0 from [0:inf);
    parameter real c_1g8 = 1.3p from (0:inf);
    parameter real g_1g8 = 0 from [0:inf);
    parameter real c_spare = 1.0p from (0:inf);
    parameter real g_spare = 0 from [0:inf);

    // capacitive divider, output over tank
    parameter real ratio_high = 0.5 from (0:inf);
    parameter real ratio_low = 0.15 from (0:inf);

    // white input-referred noise, per half, V/sqrt(Hz) and A/sqrt(Hz)
    parameter real vnoise = 0 from [0:inf);
    parameter real inoise = 0 from [0:inf);

    real ctank, gtank, ratio;
    real vp, vn;

    analog begin
        if (band1 == 0 && band0 == 0) begin
            ctank = c_2g1;
            gtank = g_2g1;
        end else if (band1 == 0 && band0 == 1) begin
            ctank = c_1g9;
            gtank = g_1g9;
        end else if (band1 == 1 && band0 == 1) begin
            ctank = c_1g8;
            gtank = g_1g8;
        end else begin
            ctank = c_spare;
            gtank = g_spare;
        end
        ratio = lowgain ? ratio_low : ratio_high;

        // input
        V(inp, gatep) <+ white_noise(vnoise * vnoise, "vnoise");
        V(inn, gaten) <+ white_noise(vnoise * vnoise, "vnoise");
        I(gatep, vss) <+ V(gatep, vss) / rin + cin * ddt(V(gatep, vss));
        I(gaten, vss) <+ V(gaten, vss) / rin + cin * ddt(V(gaten, vss));
        I(gatep, vss) <+ white_noise(inoise * inoise, "inoise");
        I(gaten, vss) <+ white_noise(inoise * inoise, "inoise");

        // transconductance
        vp = V(gatep, vss);
        vn = V(gaten, vss);
        I(tankp, vss) <+ gm * vp - g3 * vp * vp * vp;
        I(tankn, vss) <+ gm * vn - g3 * vn * vn * vn;

        // tank
        V(coilp) <+ rcoil * I(coilp) + lcoil * ddt(I(coilp));
        V(coiln) <+ rcoil * I(coiln) + lcoil * ddt(I(coiln));
        I(tankp, vdd) <+ gtank * V(tankp, vdd) + ctank * ddt(V(tankp, vdd));
        I(tankn, vdd) <+ gtank * V(tankn, vdd) + ctank * ddt(V(tankn, vdd));

        // divider
        V(outp, vss) <+ ratio * V(tankp, vdd);
        V(outn, vss) <+ ratio * V(tankn, vdd);
    end
endmodule
