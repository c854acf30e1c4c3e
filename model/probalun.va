// probalun behavioural model

`include "constants.vams"
`include "disciplines.vams"

// first-order lag of a state node toward its input at the corner frequency
`define LAG(node, corner, input) I(node, vss) <+ cstate * (ddt(V(node, vss)) + `M_TWO_PI * (corner) * (V(node, vss) - (input)))

// vdd only matches the ports of the transistor top cell; the model draws no supply current
module probalun(in, outp, outn, vdd, vss);
    inout in, outp, outn, vdd, vss;
    electrical in, outp, outn, vdd, vss;

    // State nodes in volts. Every one is referenced to vss by name, because ngspice's OSDI noise
    // analysis leaves out the ddt terms of a branch to the implicit ground.
    electrical vnoise, boost, couple, seen, servo, rise, rise2, fall, third, pair, rate, follow, integral, filter, sink;

    // input level and the capacitance besides the photodiode's, split into the part whose
    // current bypasses the core and the part the core still sees
    parameter real vin0 = 0.36;
    parameter real cin = 100e-15 from [0:inf);
    parameter real ccore = 170e-15 from [0:inf);

    // input conductance: M1's, the booster's share above its own pole, less the share that is
    // missing below the coupling corner
    parameter real gin = 4.4e-3 from (0:inf);
    parameter real gboost = 1.2e-3 from [0:inf);
    parameter real fboost = 1.3e9 from (0:inf);
    parameter real gcouple = 1.8e-3 from [0:inf);
    parameter real fcouple = 200e3 from (0:inf);

    // input curvature, per volt and per volt squared of the input
    parameter real a2 = 0;
    parameter real a3 = 0;

    // core: transimpedance from the branch current to xp - xn, its curvature per ampere and per
    // ampere squared, its rises at the coupling corners and at the servo's crossover, its fall
    // above them, its pole pair and a third pole
    parameter real rcore = 1.7e3 from (0:inf);
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real drise = 0 from (-1:1);
    parameter real frise = 200e3 from (0:inf);
    parameter real drise2 = 0 from (-1:1);
    parameter real frise2 = 2e6 from (0:inf);
    parameter real dfall = 0 from (-1:1);
    parameter real ffall = 15e6 from (0:inf);
    parameter real fcore = 2.1e9 from (0:inf);
    parameter real qcore = 0.55 from (0:inf);
    parameter real fcore3 = 20e9 from (0:inf);

    // output followers: gain, pole and zero, and the output common mode
    parameter real afollow = 0.86 from (0:inf);
    parameter real ffollow = 3.5e9 from (0:inf);
    parameter real ffollowz = 15e9 from (0:inf);
    parameter real vcm = 0.4;

    // DC loop: unity-gain frequency of its loop gain at the midband transimpedance rt, and two poles
    parameter real rt = 1.47e3 from (0:inf);
    parameter real floop = 28e3 from (0:inf);
    parameter real ffilter = 300e3 from (0:inf);
    parameter real ffilter2 = 1.5e6 from (0:inf);

    // input-referred noise: white and flicker current in A^2/Hz, the servo's plateau and its
    // corner, and a voltage density in V^2/Hz that the bypassing capacitance turns into current
    parameter real sw = 0 from [0:inf);
    parameter real kf = 0 from [0:inf);
    parameter real af = 1 from (0:3);
    parameter real sservo = 0 from [0:inf);
    parameter real fservo = 1.2e6 from (0:inf);
    parameter real sv = 0 from [0:inf);

    real u, shaped, conducted, carried, core, xd, vd, tpair;

    // Every state node carries cstate, so that no node's companion conductance dwarfs the others'
    // at short time steps; with unit capacitances the transient stopped in its first steps.
    localparam real cstate = 1e-12;

    // The core reads ccore's current on a resistor, because taken as a ddt of v(in) inside the
    // core it stopped the transient at fast edges. The corner, 1 / (2 pi rseen ccore), is 40 GHz
    // at 200 fF.
    localparam real rseen = 20;

    // Continue a cubic as a straight line beyond the points where its slope falls to half, so a
    // curvature that folds back gives the loop no second operating point
    analog function real bent;
        input x, c2, c3;
        real x, c2, c3;
        real upper, lower, point, discriminant, knee, slope;
        begin
            upper = 1e3;
            lower = -1e3;
            discriminant = 4 * c2 * c2 - 6 * c3;
            if (c3 != 0 && discriminant >= 0) begin
                point = (-2 * c2 + sqrt(discriminant)) / (6 * c3);
                if (point > 0 && point < upper) upper = point;
                if (point < 0 && point > lower) lower = point;
                point = (-2 * c2 - sqrt(discriminant)) / (6 * c3);
                if (point > 0 && point < upper) upper = point;
                if (point < 0 && point > lower) lower = point;
            end else if (c3 == 0 && c2 != 0) begin
                point = -0.25 / c2;
                if (point > 0) upper = point;
                else lower = point;
            end
            if (x > upper) knee = upper;
            else if (x < lower) knee = lower;
            else knee = x;
            slope = 1 + 2 * c2 * knee + 3 * c3 * knee * knee;
            bent = knee + c2 * knee * knee + c3 * knee * knee * knee + slope * (x - knee);
        end
    endfunction

    analog begin
        tpair = 1 / (`M_TWO_PI * fcore);

        // input voltage with its noise, and its curvature
        I(vnoise, vss) <+ V(vnoise, vss) + white_noise(sv, "voltage");
        u = V(in, vss) - vin0 - V(vnoise, vss);
        shaped = bent(u, a2, a3);

        // booster pole and coupling corner
        `LAG(boost, fboost, shaped);
        `LAG(couple, fcouple, shaped);
        conducted = gin * shaped + gboost * V(boost, vss) - gcouple * V(couple, vss);

        // input node; ccore reaches vss through rseen, and the core carries its current
        I(in, vss) <+ conducted + ddt(cin * V(in, vss)) + V(sink, vss) / rt;
        I(in, seen) <+ ddt(ccore * (V(in, seen) - V(vnoise, vss)));
        I(seen, vss) <+ V(seen, vss) / rseen;
        carried = conducted + V(seen, vss) / rseen;

        // input noise current: white, flicker, and the servo's plateau through its corner
        I(in, vss) <+ white_noise(sw, "white") + flicker_noise(kf, af, "flicker");
        I(servo, vss) <+ cstate * (ddt(V(servo, vss)) + `M_TWO_PI * fservo * V(servo, vss))
                         + white_noise(sservo, "servo");
        I(in, vss) <+ cstate * `M_TWO_PI * fservo * V(servo, vss);

        // core curvature, rises and fall
        core = rcore * bent(carried, k2, k3);
        `LAG(rise, frise, core);
        core = core + drise * (core - V(rise, vss));
        `LAG(rise2, frise2, core);
        core = core + drise2 * (core - V(rise2, vss));
        `LAG(fall, ffall, core);
        core = core - dfall * (core - V(fall, vss));

        // core poles: the third, then the pair, in which rate is tpair times the slope of pair
        `LAG(third, fcore3, core);
        I(pair, vss) <+ cstate * (ddt(V(pair, vss)) - V(rate, vss) / tpair);
        I(rate, vss) <+ cstate * (ddt(V(rate, vss)) + (V(rate, vss) / qcore + V(pair, vss) - V(third, vss)) / tpair);
        xd = V(pair, vss);

        // followers
        `LAG(follow, ffollow, xd + ddt(xd) / (`M_TWO_PI * ffollowz));
        vd = afollow * V(follow, vss);
        V(outp, vss) <+ vcm + 0.5 * vd;
        V(outn, vss) <+ vcm - 0.5 * vd;

        // DC loop: integrate the output, then filter it; the states are rt times the sink current
        I(integral, vss) <+ cstate * (ddt(V(integral, vss)) - `M_TWO_PI * floop * vd);
        `LAG(filter, ffilter, V(integral, vss));
        `LAG(sink, ffilter2, V(filter, vss));
    end
endmodule
