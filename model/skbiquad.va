// skbiquad behavioural model: the balanced Sallen-Key network of the plan with the measured
// elements of each block at one corner; parameters come from benches/modelbench.py

`include "disciplines.vams"
`include "constants.vams"

module skbiquad(vdd, vss, inp, inn, outp, outn, agnd, vtune, iref);
    inout vdd, vss, inp, inn, outp, outn, agnd, vtune, iref;
    electrical vdd, vss, inp, inn, outp, outn, agnd, vtune, iref;

    // node X (CCCS input), node B (CCCS output) and the two lag states
    electrical x1, x2, xi1, xi2, b1, b2, gmlag, klag;
    branch (xi1, agnd) inductor1;
    branch (xi2, agnd) inductor2;

    // vtoi: i(x1) - i(x2) = gm (u + k2 u^2 + k3 u^3), u = v(inp, inn) + vos, lagged by tau_gm and
    // held inside its tail current itail
    parameter real gm = 265e-6 from (0:inf);
    parameter real tau_gm = 0 from [0:inf);
    parameter real vos = 0;
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real itail = 1 from (0:inf);

    // CCCS: per half rin and lin from X to agnd, v(x) = rin (i + e2 i^2 + e3 i^3) + lin di/dt for
    // the half's input current i,
    // i(b1) - i(b2) = kgain (w + m2 w^2 + m3 w^3 + d/dt (n2 w^2 + n3 w^3)) + ios,
    // w = i_in1 - i_in2 lagged by tau_k, and gout, cout at each B; n2 and n3 are the lag of the
    // mirrors that moves with their current; a half's input cuts off once its signal current
    // reaches its bias icut
    parameter real rin = 50 from (0:inf);
    parameter real lin = 0 from [0:inf);
    parameter real e2 = 0;
    parameter real e3 = 0;
    parameter real kgain = 3.5;
    parameter real tau_k = 0 from [0:inf);
    parameter real m2 = 0;
    parameter real m3 = 0;
    parameter real n2 = 0;
    parameter real n3 = 0;
    parameter real icut = 1 from (0:inf);
    parameter real ios = 0;
    parameter real gout = 0 from [0:inf);
    parameter real cout = 0 from [0:inf);

    // cmfb's sense networks, a differential load at each A and B
    parameter real ga = 0 from [0:inf);
    parameter real ca = 0 from [0:inf);
    parameter real gb = 0 from [0:inf);
    parameter real cb = 0 from [0:inf);

    // rcnet, per half: R1 from A to agnd, R2 from A to B, C1 from A to X, C2 from B to vss,
    // C3 from A to agnd, cab from A to B and cx from X to vss
    parameter real c1 = 1.6e-12 from (0:inf);
    parameter real c2 = 1.0e-12 from (0:inf);
    parameter real c3 = 1.4e-12 from [0:inf);
    parameter real cab = 0 from [0:inf);
    parameter real cx = 0 from [0:inf);

    // R1 and R2 against vtune: g = gon s ln(1 + exp((von - vtune) / s)) + goff, the smooth
    // turn-off of a triode pMOS as its gate rises toward its source
    parameter real g1on = 1e-3 from (0:inf);
    parameter real v1on = 1.5;
    parameter real s1 = 0.1 from (0:inf);
    parameter real g1off = 0 from [0:inf);
    parameter real g2on = 0.5e-3 from (0:inf);
    parameter real v2on = 1.5;
    parameter real s2 = 0.1 from (0:inf);
    parameter real g2off = 0 from [0:inf);

    // resistor distortion on the per-half voltage across each pair
    parameter real a12 = 0;
    parameter real a13 = 0;
    parameter real a22 = 0;
    parameter real a23 = 0;

    // supply current of the whole filter
    parameter real idd = 2.4e-3 from [0:inf);

    // the lag states hold a current as a voltage across lscale ohms, so that the node
    // tolerance of the simulator applies to volts
    localparam real lscale = 1e4;

    real u, id, w, g1, g2, va, vab, x, y;

    // limits sharp enough to leave the measured distortion at full scale alone
    analog function real clip;
        input value, limit;
        real value, limit, ratio;
        begin
            ratio = (value / limit) * (value / limit);
            ratio = ratio * ratio;
            ratio = ratio * ratio;
            clip = value / pow(1 + ratio * ratio, 0.0625);
        end
    endfunction

    analog function real cutoff;
        input value, limit;
        real value, limit, excess;
        begin
            excess = 20 * (value - limit) / limit;
            if (excess > 30)
                cutoff = limit;
            else
                cutoff = value - limit * ln(1 + exp(excess)) / 20;
        end
    endfunction

    analog begin
        // supply
        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / 10e3;

        // vtoi
        u = V(inp, inn) + vos;
        I(gmlag) <+ -clip(gm * (u + k2 * u * u + k3 * u * u * u), itail);
        I(gmlag) <+ (V(gmlag) + ddt(tau_gm * V(gmlag))) / lscale;
        id = V(gmlag) / lscale;
        I(agnd, x1) <+ id / 2;
        I(agnd, x2) <+ -id / 2;

        // CCCS input, lag and output
        I(x1, xi1) <+ V(x1, xi1) / rin;
        I(x2, xi2) <+ V(x2, xi2) / rin;
        V(inductor1) <+ lin * ddt(I(inductor1)) + rin * (e2 * I(inductor1) * I(inductor1)
                                                         + e3 * I(inductor1) * I(inductor1) * I(inductor1));
        V(inductor2) <+ lin * ddt(I(inductor2)) + rin * (e2 * I(inductor2) * I(inductor2)
                                                         + e3 * I(inductor2) * I(inductor2) * I(inductor2));
        I(klag) <+ -(cutoff(V(x1, xi1) / rin, icut) - cutoff(V(x2, xi2) / rin, icut));
        I(klag) <+ (V(klag) + ddt(tau_k * V(klag))) / lscale;
        w = V(klag) / lscale;
        I(agnd, b1) <+ (kgain * (w + m2 * w * w + m3 * w * w * w) + ios) / 2;
        I(agnd, b2) <+ -(kgain * (w + m2 * w * w + m3 * w * w * w) + ios) / 2;
        I(agnd, b1) <+ kgain * ddt(n2 * w * w + n3 * w * w * w) / 2;
        I(agnd, b2) <+ -kgain * ddt(n2 * w * w + n3 * w * w * w) / 2;
        I(b1, agnd) <+ gout * V(b1, agnd) + ddt(cout * V(b1, agnd));
        I(b2, agnd) <+ gout * V(b2, agnd) + ddt(cout * V(b2, agnd));

        // cmfb sense load
        I(outp, agnd) <+ ga * V(outp, agnd) + ddt(ca * V(outp, agnd));
        I(outn, agnd) <+ ga * V(outn, agnd) + ddt(ca * V(outn, agnd));
        I(b1, agnd) <+ gb * V(b1, agnd) + ddt(cb * V(b1, agnd));
        I(b2, agnd) <+ gb * V(b2, agnd) + ddt(cb * V(b2, agnd));

        // tuned resistors
        g1 = g1on * s1 * ln(1 + exp((v1on - V(vtune, vss)) / s1)) + g1off;
        g2 = g2on * s2 * ln(1 + exp((v2on - V(vtune, vss)) / s2)) + g2off;
        I(outp, agnd) <+ g1 * V(outp, agnd);
        I(outn, agnd) <+ g1 * V(outn, agnd);
        I(outp, b1) <+ g2 * V(outp, b1);
        I(outn, b2) <+ g2 * V(outn, b2);

        // their odd and differential even order, which the balanced pair leaves at its output
        va = V(outp, outn) / 2;
        I(outp, agnd) <+ g1 * (a12 * va * va + a13 * va * va * va);
        I(outn, agnd) <+ -g1 * (a12 * va * va + a13 * va * va * va);
        vab = (V(outp, b1) - V(outn, b2)) / 2;
        I(outp, b1) <+ g2 * (a22 * vab * vab + a23 * vab * vab * vab);
        I(outn, b2) <+ -g2 * (a22 * vab * vab + a23 * vab * vab * vab);

        // capacitors
        I(outp, x1) <+ ddt(c1 * V(outp, x1));
        I(outn, x2) <+ ddt(c1 * V(outn, x2));
        I(b1, vss) <+ ddt(c2 * V(b1, vss));
        I(b2, vss) <+ ddt(c2 * V(b2, vss));
        I(outp, agnd) <+ ddt(c3 * V(outp, agnd));
        I(outn, agnd) <+ ddt(c3 * V(outn, agnd));
        I(outp, b1) <+ ddt(cab * V(outp, b1));
        I(outn, b2) <+ ddt(cab * V(outn, b2));
        I(x1, vss) <+ ddt(cx * V(x1, vss));
        I(x2, vss) <+ ddt(cx * V(x2, vss));

        // inputs draw nothing at DC, but no node floats
        x = V(inp, agnd);
        y = V(inn, agnd);
        I(inp, agnd) <+ 1e-12 * x;
        I(inn, agnd) <+ 1e-12 * y;
    end
endmodule
