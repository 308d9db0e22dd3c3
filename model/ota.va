`include "constants.vams"
`include "disciplines.vams"

module ota(inp, inn, outp, outn, sense_p, sense_n, vcm, ibn, ibp, adapt_off, vdd, vss);
    inout inp, inn, outp, outn, sense_p, sense_n, vcm, ibn, ibp, adapt_off, vdd, vss;
    electrical inp, inn, outp, outn, sense_p, sense_n, vcm, ibn, ibp, adapt_off, vdd, vss;
    electrical stage1, stage2, slow;

    // differential output current, normal mode, c0 + c1 v + ... + c9 v^9
    parameter real c0 = 0.0;
    parameter real c1 = 20e-6;
    parameter real c2 = 0.0;
    parameter real c3 = 0.0;
    parameter real c4 = 0.0;
    parameter real c5 = 0.0;
    parameter real c6 = 0.0;
    parameter real c7 = 0.0;
    parameter real c8 = 0.0;
    parameter real c9 = 0.0;

    // the same with the sense stage off
    parameter real t0 = 0.0;
    parameter real t1 = 20e-6;
    parameter real t2 = 0.0;
    parameter real t3 = 0.0;
    parameter real t4 = 0.0;
    parameter real t5 = 0.0;
    parameter real t6 = 0.0;
    parameter real t7 = 0.0;
    parameter real t8 = 0.0;
    parameter real t9 = 0.0;

    // range of the fit, beyond which the current follows its slope at the edge
    parameter real vfit = 0.35 from (0:inf);

    // relative change of the output current per volt of input common mode, about vicm
    parameter real kicm = 0.0;
    parameter real vicm = 1.08;

    // differential output conductance, gout + gout2 v^2 + gout4 v^4, since the sense stage's boost raises it,
    // and its rise with the square of the output swing, gswing + gswing2 v^2 + gswing4 v^4 per square volt
    parameter real gout = 20e-9 from [0:inf);
    parameter real gout2 = 0.0;
    parameter real gout4 = 0.0;
    parameter real gswing = 0.0;
    parameter real gswing2 = 0.0;
    parameter real gswing4 = 0.0;

    // common-mode loop, its offset from VCM and the common-mode current that each swing draws
    parameter real gcm = 50e-6 from [0:inf);
    parameter real voffset = 0.0;
    parameter real qin = 0.0;
    parameter real qout = 0.0;

    // change of the loop's conductance with the square of the output swing, gcm2 vo^2 + gcm4 vo^4,
    // and the share of the loop that acts behind the pole slow_pole
    parameter real gcm2 = 0.0;
    parameter real gcm4 = 0.0;
    parameter real slow_share = 0.0;
    parameter real slow_pole = 1e9 from (0:inf);

    // supply and bias pins
    parameter real idd = 50e-6 from [0:inf);
    parameter real vibn = 0.6 from (0:inf);
    parameter real vibp = 0.6 from (0:inf);
    parameter real ibias = 1e-6 from (0:inf);
    parameter real vlogic = 0.9 from (0:inf);

    // capacitances that load the integrator nodes
    parameter real cin = 20e-15 from [0:inf);
    parameter real cout = 50e-15 from [0:inf);

    // even charge ke v^2 behind the differential output current, and kt with the sense stage off
    parameter real ke = 0.0;
    parameter real kt = 0.0;

    // boost's lag, in one or two stages, each with the pole pole0 + pole1 x + pole2 x^2 at its state x,
    // and its share share1 + share2 (x + s) of the output current per volt of input and unit of state
    parameter integer stages = 1 from [1:2];
    parameter real pole0 = 1e9 from (0:inf);
    parameter real pole1 = 0.0;
    parameter real pole2 = 0.0;
    parameter real share1 = 0.0;
    parameter real share2 = 0.0;

    real square, first, second, bounded, rate_first, rate_second, boost, lag;
    real v, vclamped, normal, off, slope_normal, slope_off, current_normal, current_off, weight, idiff, icm, gdiff, vout, qeven, loop;

    analog begin
        // input clamped to the fitted range
        v = V(inp, inn);
        vclamped = v;
        if (vclamped > vfit) vclamped = vfit;
        if (vclamped < -vfit) vclamped = -vfit;

        normal = c0 + vclamped*(c1 + vclamped*(c2 + vclamped*(c3 + vclamped*(c4 + vclamped*(c5 + vclamped*(c6 + vclamped*(c7 + vclamped*(c8 + vclamped*c9))))))));
        slope_normal = c1 + vclamped*(2*c2 + vclamped*(3*c3 + vclamped*(4*c4 + vclamped*(5*c5 + vclamped*(6*c6 + vclamped*(7*c7 + vclamped*(8*c8 + vclamped*9*c9)))))));
        current_normal = normal + slope_normal*(v - vclamped);

        off = t0 + vclamped*(t1 + vclamped*(t2 + vclamped*(t3 + vclamped*(t4 + vclamped*(t5 + vclamped*(t6 + vclamped*(t7 + vclamped*(t8 + vclamped*t9))))))));
        slope_off = t1 + vclamped*(2*t2 + vclamped*(3*t3 + vclamped*(4*t4 + vclamped*(5*t5 + vclamped*(6*t6 + vclamped*(7*t7 + vclamped*(8*t8 + vclamped*9*t9)))))));
        current_off = off + slope_off*(v - vclamped);

        // The boost state follows the squared input, as a fraction of its
        // value at vfit, through one or two stages. Each stage is a 1 pF
        // capacitor on an internal node, charged toward its input at a rate
        // set by its own state, so that its residual lies near the currents
        // of the other nodes. The second stage runs with one stage too, and is
        // then not used.
        square = (vclamped/vfit)*(vclamped/vfit);
        first = V(stage1);
        second = V(stage2);
        // The pole is taken at the state bounded to 0 to 1, since a pole that
        // falls to zero outside that range gives a second DC solution.
        bounded = min(max(first, 0), 1);
        rate_first = 2*`M_PI*(pole0 + pole1*bounded + pole2*bounded*bounded);
        bounded = min(max(second, 0), 1);
        rate_second = 2*`M_PI*(pole0 + pole1*bounded + pole2*bounded*bounded);
        I(stage1) <+ 1e-12*ddt(V(stage1)) - 1e-12*rate_first*(square - first);
        I(stage2) <+ 1e-12*ddt(V(stage2)) - 1e-12*rate_second*(first - second);
        boost = stages > 1 ? second : first;
        lag = vclamped*(boost - square)*(share1 + share2*(boost + square));

        // sense stage switched by ADAPT_OFF as a smooth logic level
        weight = 0.5*(1 + tanh((V(adapt_off, vss) - vlogic)/0.05));
        idiff = ((1 - weight)*(current_normal + lag) + weight*current_off)*(1 + kicm*(0.5*(V(inp, vss) + V(inn, vss)) - vicm));

        // idiff leaves OUTP into its load and returns through OUTN
        I(outp, vss) <+ -0.5*idiff;
        I(outn, vss) <+ 0.5*idiff;

        // The output swing is clamped to the fitted range too, since its
        // squares would otherwise give the filter a second DC solution tens of
        // volts away.
        vout = V(outp, outn);
        if (vout > vfit) vout = vfit;
        if (vout < -vfit) vout = -vfit;

        // output conductance
        gdiff = gout + vclamped*vclamped*(gout2 + vclamped*vclamped*gout4)
            + vout*vout*(gswing + vclamped*vclamped*(gswing2 + vclamped*vclamped*gswing4));
        I(outp, outn) <+ 0.5*gdiff*V(outp, outn);

        // The unequal halves of the drawn OTA lag the input unequally, which
        // adds a second harmonic that grows with frequency and is absent at DC.
        qeven = ((1 - weight)*ke + weight*kt)*vclamped*vclamped;
        I(outp, vss) <+ -0.5*ddt(qeven);
        I(outn, vss) <+ 0.5*ddt(qeven);

        // Common-mode loop to VCM on the sensed output mean, part of it behind
        // a pole, less the current that the swings push out. The slow part is
        // a state on an internal node, one volt to the microamp, so that its
        // residual is of the order of the other currents and not below abstol.
        loop = (gcm + vout*vout*(gcm2 + vout*vout*gcm4))*(0.5*(V(sense_p, vss) + V(sense_n, vss)) - V(vcm, vss) - voffset);
        I(slow) <+ 1e-12*ddt(V(slow)) - 1e-12*2*`M_PI*slow_pole*(loop/1e-6 - V(slow));
        icm = (1 - slow_share)*loop + slow_share*1e-6*V(slow) - qin*vclamped*vclamped - qout*vout*vout;
        I(outp, vss) <+ 0.5*icm;
        I(outn, vss) <+ 0.5*icm;

        // bias inputs load their mirrors as diodes would, at their operating point
        I(ibn, vss) <+ ibias*V(ibn, vss)/vibn;
        I(vdd, ibp) <+ ibias*V(vdd, ibp)/vibp;
        I(vdd, vss) <+ idd;

        // capacitances
        I(inp, vss) <+ ddt(cin*V(inp, vss));
        I(inn, vss) <+ ddt(cin*V(inn, vss));
        I(outp, vss) <+ ddt(cout*V(outp, vss));
        I(outn, vss) <+ ddt(cout*V(outn, vss));
    end
endmodule
