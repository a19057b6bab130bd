`include "constants.vams"
`include "disciplines.vams"

module rasband_model(vdd, vss, inp, inn, outp, outn, tankp, tankn);
    inout vdd, vss, inp, inn, outp, outn, tankp, tankn;
    electrical vdd, vss, inp, inn, outp, outn, tankp, tankn;
    electrical gatep, gaten, feedp, feedn;
    branch (tankp, vdd) coilp;
    branch (tankn, vdd) coiln;

    // mode, as the pins read it: band1 band0 = 00 2.1 GHz, 01 1.9 GHz, 11 1.8 GHz, 10 spare
    parameter integer band0 = 0 from [0:1];
    parameter integer band1 = 0 from [0:1];
    parameter integer lowgain = 0 from [0:1];

    // reference of every temperature term, in C
    parameter real tnom = 27;

    // gate, per half; rb and cb are the drawn Rb and Cb, not fitted
    parameter real rb = 9.93k from (0:inf);
    parameter real cin = 0 from [0:inf);

    // feedback from each tank to its own gate, Rf in series with Cb
    parameter real rf = 1.2k from (0:inf);
    parameter real tc_rf = 0;
    parameter real cb = 1.8p from (0:inf);

    // transconductance, i = gm v - g3 v^3 under a clip at imax
    parameter real gm = 40m from (0:inf);
    parameter real tc1_gm = 0;
    parameter real tc2_gm = 0;
    parameter real g3 = 0;
    parameter real imax = 10m from (0:inf);

    // coil, series L and R
    parameter real lcoil = 6n from (0:inf);
    parameter real rcoil = 9 from [0:inf);
    parameter real tc_rcoil = 0;

    // tank capacitance and conductance of each band, and the tank's cubic charge
    parameter real c_2g1 = 0.9p from (0:inf);
    parameter real g_2g1 = 0 from [0:inf);
    parameter real c_1g9 = 1.1p from (0:inf);
    parameter real g_1g9 = 0 from [0:inf);
    parameter real c_1g8 = 1.3p from (0:inf);
    parameter real g_1g8 = 0 from [0:inf);
    parameter real c_spare = 1.0p from (0:inf);
    parameter real g_spare = 0 from [0:inf);
    parameter real c3 = 0;

    // capacitive divider, output over tank
    parameter real ratio_high = 0.5 from (0:inf);
    parameter real ratio_low = 0.15 from (0:inf);

    // input-referred noise of each half as a noise resistance and conductance,
    // at the circuit's temperature
    parameter real rnoise = 0 from [0:inf);
    parameter real gnoise = 0 from [0:inf);

    real ctank, gtank, ratio;
    real delta, gmt, rft, rcoilt, peak;
    real vp, vn, ip, ineg, tp, tn;
    real noise_voltage, noise_current;

    analog function real clipped;
        input current, limit;
        real current, limit;
        real level;
        begin
            level = current / limit;
            level = level * level;
            level = level * level;
            clipped = current / sqrt(sqrt(sqrt(1 + level * level)));
        end
    endfunction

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

        // temperature terms
        delta = $temperature - (tnom + `P_CELSIUS0);
        gmt = gm * (1 + tc1_gm * delta + tc2_gm * delta * delta);
        rft = rf * (1 + tc_rf * delta);
        rcoilt = rcoil * (1 + tc_rcoil * delta);

        // noise; the channel's voltage follows T / gm, the current follows T
        noise_voltage = 4 * `P_K * $temperature * rnoise * gm / gmt;
        noise_current = 4 * `P_K * $temperature * gnoise;
        V(inp, gatep) <+ white_noise(noise_voltage, "vnoise");
        V(inn, gaten) <+ white_noise(noise_voltage, "vnoise");
        I(gatep, vss) <+ white_noise(noise_current, "inoise");
        I(gaten, vss) <+ white_noise(noise_current, "inoise");

        // gate
        I(gatep, vss) <+ V(gatep, vss) / rb + cin * ddt(V(gatep, vss));
        I(gaten, vss) <+ V(gaten, vss) / rb + cin * ddt(V(gaten, vss));

        // feedback
        I(tankp, feedp) <+ V(tankp, feedp) / rft;
        I(feedp, gatep) <+ cb * ddt(V(feedp, gatep));
        I(tankn, feedn) <+ V(tankn, feedn) / rft;
        I(feedn, gaten) <+ cb * ddt(V(feedn, gaten));

        // transconductance; beyond its peak the cubic is held, so the law never turns back
        vp = V(gatep, vss);
        vn = V(gaten, vss);
        if (g3 > 0) begin
            peak = sqrt(gmt / (3 * g3));
            vp = min(max(vp, -peak), peak);
            vn = min(max(vn, -peak), peak);
        end
        ip = gmt * vp - g3 * vp * vp * vp;
        ineg = gmt * vn - g3 * vn * vn * vn;
        I(tankp, vss) <+ clipped(ip, imax);
        I(tankn, vss) <+ clipped(ineg, imax);

        // tank
        V(coilp) <+ rcoilt * I(coilp) + lcoil * ddt(I(coilp));
        V(coiln) <+ rcoilt * I(coiln) + lcoil * ddt(I(coiln));
        tp = V(tankp, vdd);
        tn = V(tankn, vdd);
        I(tankp, vdd) <+ gtank * tp + ddt(ctank * tp + c3 * tp * tp * tp);
        I(tankn, vdd) <+ gtank * tn + ddt(ctank * tn + c3 * tn * tn * tn);

        // divider
        V(outp, vss) <+ ratio * V(tankp, vdd);
        V(outn, vss) <+ ratio * V(tankn, vdd);
    end
endmodule
