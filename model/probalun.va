// probalun behavioural model

`include "constants.vams"
`include "disciplines.vams"

// vdd only matches the ports of the transistor top cell; the model draws no supply current
module probalun(in, outp, outn, vdd, vss);
    inout in, outp, outn, vdd, vss;
    electrical in, outp, outn, vdd, vss;

    // state nodes in volts: icore and sink hold currents in mA, integral the integrator's output
    electrical icore, core, integral, sink;

    // midband differential transimpedance
    parameter real rt = 1.4e3 from (0:inf);

    // input: rin in series with lin, both across cin, around the input's own DC level
    parameter real rin = 150 from (0:inf);
    parameter real lin = 5e-9 from [0:inf);
    parameter real cin = 300e-15 from [0:inf);
    parameter real vin0 = 0.36;

    // core pole, from the input to xp and xn
    parameter real fcore = 1.2e9 from (0:inf);

    // static curvature of the core, per volt and per volt squared of the input
    parameter real a2 = 0;
    parameter real a3 = 0;

    // output common mode
    parameter real vcm = 0.4;

    // DC loop: unity-gain frequency of the integrator and the pole of its filter
    parameter real floop = 27e3 from (0:inf);
    parameter real ffilter = 80e3 from (0:inf);

    // input-referred current noise: white density and a flicker part kf / f^af, in A^2/Hz
    parameter real sw = 0 from [0:inf);
    parameter real kf = 0 from [0:inf);
    parameter real af = 1 from (0:3);

    real u, i_core, shaped, vd, i_sink, tcore, tfilter, gain_core;
    real bend, upper, lower, knee, slope, discriminant;

    analog begin
        u = V(in, vss) - vin0;
        i_core = 1e-3 * V(icore);
        i_sink = 1e-3 * V(sink);
        tcore = 1 / (`M_TWO_PI * fcore);
        tfilter = 1 / (`M_TWO_PI * ffilter);
        gain_core = rt / rin;

        // input node: the core branch, the input capacitance and the sink
        I(in, vss) <+ i_core + ddt(cin * V(in, vss)) + i_sink;
        I(in, vss) <+ white_noise(sw, "white") + flicker_noise(kf, af, "flicker");

        // core branch current: u = rin i + lin di/dt
        I(icore) <+ 1e-3 * (rin * i_core + lin * ddt(i_core) - u);

        // A cubic with a3 < 0 folds back and gives the loop a second operating point, so the
        // curvature continues as a straight line beyond the points where its slope falls to half.
        upper = 1e3;
        lower = -1e3;
        discriminant = 4 * a2 * a2 - 6 * a3;
        if (a3 != 0 && discriminant >= 0) begin
            bend = (-2 * a2 + sqrt(discriminant)) / (6 * a3);
            if (bend > 0 && bend < upper) upper = bend;
            if (bend < 0 && bend > lower) lower = bend;
            bend = (-2 * a2 - sqrt(discriminant)) / (6 * a3);
            if (bend > 0 && bend < upper) upper = bend;
            if (bend < 0 && bend > lower) lower = bend;
        end else if (a3 == 0 && a2 != 0) begin
            bend = -0.25 / a2;
            if (bend > 0) upper = bend;
            else lower = bend;
        end

        // core curvature and pole
        if (u > upper) knee = upper;
        else if (u < lower) knee = lower;
        else knee = u;
        slope = 1 + 2 * a2 * knee + 3 * a3 * knee * knee;
        shaped = knee + a2 * knee * knee + a3 * knee * knee * knee + slope * (u - knee);
        I(core) <+ 1e-3 * (V(core) + tcore * ddt(V(core)) - shaped);

        // differential output around the common mode
        vd = gain_core * V(core);
        V(outp, vss) <+ vcm + 0.5 * vd;
        V(outn, vss) <+ vcm - 0.5 * vd;

        // DC loop: integrate the output into the sink current, then filter it
        I(integral) <+ 1e-12 * ddt(V(integral)) - 1e-12 * 1e3 * `M_TWO_PI * floop / rt * vd;
        I(sink) <+ 1e-3 * (V(sink) + tfilter * ddt(V(sink)) - V(integral));
    end
endmodule
