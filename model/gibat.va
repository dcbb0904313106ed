// GIBAT behavioural model: the five blocks as they load each other, fitted over 2.2 to 2.6 GHz
`include "disciplines.vams"
`include "constants.vams"

// admittance g + j w c applied to signal x, weighted by w (a pin's level): the charge
// w c x under ddt, since a level times ddt() made implicit equations that stopped the
// transient at its first steps
`define YW(w, g, c, x) ((w)*(g)*(x) + ddt((w)*(c)*(x)))
`define Y(g, c, x) `YW(1, g, c, x)
// pin read as a level
`define LVL(x) (0.5*(1 + tanh((V(x, vss) - 0.5*V(vdd, vss))/vpin)))
// compressor, small-signal gain 1; f = x - k3 x^3 + ... at small x; vs, p Rapp's level
// and knee (vs = 0: no knee). Its cubic runs into the knee (h = 0),
//     f(x) = x / (1 + 2 p k3 x^2 + (x/vs)^(2p))^(1/(2p)),
// or levels off at a loss h before it (h > 0),
//     f(x) = x (1 - k3 x^2 / (1 + k3 x^2 / h)) / (1 + (x/vs)^(2p))^(1/(2p))
`define KNEE(x, vs, p) ((vs) > 0 ? pow((x)*(x)/((vs)*(vs)) + 1e-30, p) : 0)
`define SAT(x, k3, h, vs, p) ((h) > 0 \
    ? (x)*(1 - (k3)*(x)*(x)/(1 + (k3)*(x)*(x)/((h) + 1e-30)))/pow(1 + `KNEE(x, vs, p), 0.5/(p)) \
    : (x)/pow(1 + 2*(p)*(k3)*(x)*(x) + `KNEE(x, vs, p), 0.5/(p)))
// weight of code (b3 b2 b1 b0): 1 at that code, 0 at every other
`define W(b3, b2, b1, b0) (((b3) ? l3 : 1 - l3)*((b2) ? l2 : 1 - l2)*((b1) ? l1 : 1 - l1)*((b0) ? l0 : 1 - l0))
// the core's two-port at the pins' code: each code's own, weighted
`define CODE(w, p11g, p11c, p12g, p12c, p21g, p21c, p22g, p22c) \
    y11g = y11g + (w)*(p11g); y11c = y11c + (w)*(p11c); \
    y12g = y12g + (w)*(p12g); y12c = y12c + (w)*(p12c); \
    y21g = y21g + (w)*(p21g); y21c = y21c + (w)*(p21c); \
    y22g = y22g + (w)*(p22g); y22c = y22c + (w)*(p22c);

module gibat(inp, inn, outp, outn, rng, g3, g2, g1, g0, b2, b1, b0, en, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    input rng, g3, g2, g1, g0, b2, b1, b0, en;
    electrical inp, inn, outp, outn, rng, g3, g2, g1, g0, b2, b1, b0, en, vdd, vss;
    electrical ap, an, op, on, xb0, xb1, xb2;

    parameter real vpin = 0.05 from (0:inf);      // pin threshold width (V)
    parameter real rdc = 1e6 from (0:inf);        // DC reference of floating nodes

    // attenuator, high range (bypass): differential two-port, y = g + j w c
    parameter real a1_y11_g = 0, a1_y11_c = 0, a1_y12_g = 0, a1_y12_c = 0;
    parameter real a1_y21_g = 0, a1_y21_c = 0, a1_y22_g = 0, a1_y22_c = 0;
    parameter real a1_k3 = 0 from [0:inf), a1_h = 0 from [0:0.2), a1_vs = 0 from [0:inf), a1_p = 2 from [0.5:20];   // at the pins
    // attenuator, low range
    parameter real a0_y11_g = 0, a0_y11_c = 0, a0_y12_g = 0, a0_y12_c = 0;
    parameter real a0_y21_g = 0, a0_y21_c = 0, a0_y22_g = 0, a0_y22_c = 0;
    parameter real a0_k3 = 0 from [0:inf), a0_h = 0 from [0:0.2), a0_vs = 0 from [0:inf), a0_p = 2 from [0.5:20];

    // core at each code k: two-port ap-an to op-on
    parameter real c0_y11_g = 0, c0_y11_c = 0, c0_y12_g = 0, c0_y12_c = 0, c0_y21_g = 0, c0_y21_c = 0, c0_y22_g = 0, c0_y22_c = 0;
    parameter real c1_y11_g = 0, c1_y11_c = 0, c1_y12_g = 0, c1_y12_c = 0, c1_y21_g = 0, c1_y21_c = 0, c1_y22_g = 0, c1_y22_c = 0;
    parameter real c2_y11_g = 0, c2_y11_c = 0, c2_y12_g = 0, c2_y12_c = 0, c2_y21_g = 0, c2_y21_c = 0, c2_y22_g = 0, c2_y22_c = 0;
    parameter real c3_y11_g = 0, c3_y11_c = 0, c3_y12_g = 0, c3_y12_c = 0, c3_y21_g = 0, c3_y21_c = 0, c3_y22_g = 0, c3_y22_c = 0;
    parameter real c4_y11_g = 0, c4_y11_c = 0, c4_y12_g = 0, c4_y12_c = 0, c4_y21_g = 0, c4_y21_c = 0, c4_y22_g = 0, c4_y22_c = 0;
    parameter real c5_y11_g = 0, c5_y11_c = 0, c5_y12_g = 0, c5_y12_c = 0, c5_y21_g = 0, c5_y21_c = 0, c5_y22_g = 0, c5_y22_c = 0;
    parameter real c6_y11_g = 0, c6_y11_c = 0, c6_y12_g = 0, c6_y12_c = 0, c6_y21_g = 0, c6_y21_c = 0, c6_y22_g = 0, c6_y22_c = 0;
    parameter real c7_y11_g = 0, c7_y11_c = 0, c7_y12_g = 0, c7_y12_c = 0, c7_y21_g = 0, c7_y21_c = 0, c7_y22_g = 0, c7_y22_c = 0;
    parameter real c8_y11_g = 0, c8_y11_c = 0, c8_y12_g = 0, c8_y12_c = 0, c8_y21_g = 0, c8_y21_c = 0, c8_y22_g = 0, c8_y22_c = 0;
    parameter real c9_y11_g = 0, c9_y11_c = 0, c9_y12_g = 0, c9_y12_c = 0, c9_y21_g = 0, c9_y21_c = 0, c9_y22_g = 0, c9_y22_c = 0;
    parameter real c10_y11_g = 0, c10_y11_c = 0, c10_y12_g = 0, c10_y12_c = 0, c10_y21_g = 0, c10_y21_c = 0, c10_y22_g = 0, c10_y22_c = 0;
    parameter real c11_y11_g = 0, c11_y11_c = 0, c11_y12_g = 0, c11_y12_c = 0, c11_y21_g = 0, c11_y21_c = 0, c11_y22_g = 0, c11_y22_c = 0;
    parameter real c12_y11_g = 0, c12_y11_c = 0, c12_y12_g = 0, c12_y12_c = 0, c12_y21_g = 0, c12_y21_c = 0, c12_y22_g = 0, c12_y22_c = 0;
    parameter real c13_y11_g = 0, c13_y11_c = 0, c13_y12_g = 0, c13_y12_c = 0, c13_y21_g = 0, c13_y21_c = 0, c13_y22_g = 0, c13_y22_c = 0;
    parameter real c14_y11_g = 0, c14_y11_c = 0, c14_y12_g = 0, c14_y12_c = 0, c14_y21_g = 0, c14_y21_c = 0, c14_y22_g = 0, c14_y22_c = 0;
    parameter real c15_y11_g = 0, c15_y11_c = 0, c15_y12_g = 0, c15_y12_c = 0, c15_y21_g = 0, c15_y21_c = 0, c15_y22_g = 0, c15_y22_c = 0;
    parameter real c_k3 = 0 from [0:inf), c_h = 0 from [0:0.2), c_vs = 0 from [0:inf), c_p = 2 from [0.5:20];     // gm units, at ap-an

    // tank, differential, every band bit off: G || C || (L + R), L centre-tapped to vdd
    parameter real t_g = 1e-3 from [0:inf), t_c = 1e-12 from [0:inf);
    parameter real t_l = 8e-9 from (0:inf), t_r = 15 from [0:inf);
    // band bit i switched in: its MIM pair through the switch, C in series with R
    parameter real t_b0_c = 0 from [0:inf), t_b1_c = 0 from [0:inf), t_b2_c = 0 from [0:inf);
    parameter real t_b0_r = 1 from (0:inf), t_b1_r = 1 from (0:inf), t_b2_r = 1 from (0:inf);

    // follower: two-port op-on to outp-outn (Thevenin source: Av = -y21/y22, Zo = 1/y22)
    parameter real s_y11_g = 0, s_y11_c = 0, s_y12_g = 0, s_y12_c = 0;
    parameter real s_y21_g = 0, s_y21_c = 0, s_y22_g = 0.02, s_y22_c = 0;
    parameter real s_k3 = 0 from [0:inf), s_h = 0 from [0:0.2), s_vs = 0 from [0:inf), s_p = 2 from [0.5:20];     // at op-on
    parameter real s_vo = 0;                      // outputs' DC level, enabled (V to vss)

    // wire loads, each side to vss
    parameter real cw_in = 0 from [0:inf), cw_ap = 0 from [0:inf);
    parameter real cw_op = 0 from [0:inf), cw_out = 0 from [0:inf);

    real r, l3, l2, l1, l0, lb2, lb1, lb0, e, vo, v1, v2, v3, v4, v2c, v3c;
    real y11g, y11c, y12g, y12c, y21g, y21c, y22g, y22c;

    analog begin
        v1 = V(inp, inn);
        v2 = V(ap, an);
        v3 = V(op, on);
        v4 = V(outp, outn);

        // state from the pins
        r = `LVL(rng);
        l3 = `LVL(g3);
        l2 = `LVL(g2);
        l1 = `LVL(g1);
        l0 = `LVL(g0);
        lb2 = `LVL(b2);
        lb1 = `LVL(b1);
        lb0 = `LVL(b0);
        e = `LVL(en);

        // attenuator: each range's two-port, its forward transfer compressed
        I(inp, inn) <+ `YW(r, a1_y11_g, a1_y11_c, v1) + `YW(r, a1_y12_g, a1_y12_c, v2)
                     + `YW(1 - r, a0_y11_g, a0_y11_c, v1) + `YW(1 - r, a0_y12_g, a0_y12_c, v2);
        I(ap, an) <+ `YW(r, a1_y21_g, a1_y21_c, `SAT(v1, a1_k3, a1_h, a1_vs, a1_p)) + `YW(r, a1_y22_g, a1_y22_c, v2)
                   + `YW(1 - r, a0_y21_g, a0_y21_c, `SAT(v1, a0_k3, a0_h, a0_vs, a0_p)) + `YW(1 - r, a0_y22_g, a0_y22_c, v2);

        // core: the two-port of the code on the pins; its gm off with en
        y11g = 0; y11c = 0; y12g = 0; y12c = 0; y21g = 0; y21c = 0; y22g = 0; y22c = 0;
        `CODE(`W(0,0,0,0), c0_y11_g, c0_y11_c, c0_y12_g, c0_y12_c, c0_y21_g, c0_y21_c, c0_y22_g, c0_y22_c)
        `CODE(`W(0,0,0,1), c1_y11_g, c1_y11_c, c1_y12_g, c1_y12_c, c1_y21_g, c1_y21_c, c1_y22_g, c1_y22_c)
        `CODE(`W(0,0,1,0), c2_y11_g, c2_y11_c, c2_y12_g, c2_y12_c, c2_y21_g, c2_y21_c, c2_y22_g, c2_y22_c)
        `CODE(`W(0,0,1,1), c3_y11_g, c3_y11_c, c3_y12_g, c3_y12_c, c3_y21_g, c3_y21_c, c3_y22_g, c3_y22_c)
        `CODE(`W(0,1,0,0), c4_y11_g, c4_y11_c, c4_y12_g, c4_y12_c, c4_y21_g, c4_y21_c, c4_y22_g, c4_y22_c)
        `CODE(`W(0,1,0,1), c5_y11_g, c5_y11_c, c5_y12_g, c5_y12_c, c5_y21_g, c5_y21_c, c5_y22_g, c5_y22_c)
        `CODE(`W(0,1,1,0), c6_y11_g, c6_y11_c, c6_y12_g, c6_y12_c, c6_y21_g, c6_y21_c, c6_y22_g, c6_y22_c)
        `CODE(`W(0,1,1,1), c7_y11_g, c7_y11_c, c7_y12_g, c7_y12_c, c7_y21_g, c7_y21_c, c7_y22_g, c7_y22_c)
        `CODE(`W(1,0,0,0), c8_y11_g, c8_y11_c, c8_y12_g, c8_y12_c, c8_y21_g, c8_y21_c, c8_y22_g, c8_y22_c)
        `CODE(`W(1,0,0,1), c9_y11_g, c9_y11_c, c9_y12_g, c9_y12_c, c9_y21_g, c9_y21_c, c9_y22_g, c9_y22_c)
        `CODE(`W(1,0,1,0), c10_y11_g, c10_y11_c, c10_y12_g, c10_y12_c, c10_y21_g, c10_y21_c, c10_y22_g, c10_y22_c)
        `CODE(`W(1,0,1,1), c11_y11_g, c11_y11_c, c11_y12_g, c11_y12_c, c11_y21_g, c11_y21_c, c11_y22_g, c11_y22_c)
        `CODE(`W(1,1,0,0), c12_y11_g, c12_y11_c, c12_y12_g, c12_y12_c, c12_y21_g, c12_y21_c, c12_y22_g, c12_y22_c)
        `CODE(`W(1,1,0,1), c13_y11_g, c13_y11_c, c13_y12_g, c13_y12_c, c13_y21_g, c13_y21_c, c13_y22_g, c13_y22_c)
        `CODE(`W(1,1,1,0), c14_y11_g, c14_y11_c, c14_y12_g, c14_y12_c, c14_y21_g, c14_y21_c, c14_y22_g, c14_y22_c)
        `CODE(`W(1,1,1,1), c15_y11_g, c15_y11_c, c15_y12_g, c15_y12_c, c15_y21_g, c15_y21_c, c15_y22_g, c15_y22_c)
        v2c = `SAT(v2, c_k3, c_h, c_vs, c_p);
        I(ap, an) <+ `Y(y11g, y11c, v2) + `Y(y12g, y12c, v3);
        I(op, on) <+ `YW(e, y21g, y21c, v2c) + `Y(y22g, y22c, v3);

        // tank: G and C across, each inductor half L/2 + R/2 to vdd
        I(op, on) <+ t_g*v3 + t_c*ddt(v3);
        // band select: each bit's C, switched in by its pin, then its R to on
        I(op, xb2) <+ ddt(lb2*t_b2_c*V(op, xb2));
        I(xb2, on) <+ V(xb2, on)/t_b2_r;
        I(op, xb1) <+ ddt(lb1*t_b1_c*V(op, xb1));
        I(xb1, on) <+ V(xb1, on)/t_b1_r;
        I(op, xb0) <+ ddt(lb0*t_b0_c*V(op, xb0));
        I(xb0, on) <+ V(xb0, on)/t_b0_r;
        V(op, vdd) <+ 0.5*t_l*ddt(I(op, vdd)) + 0.5*t_r*I(op, vdd);
        V(on, vdd) <+ 0.5*t_l*ddt(I(on, vdd)) + 0.5*t_r*I(on, vdd);

        // follower, in Norton form: i_out = y22 v_out + y21 v_in; off with en
        v3c = `SAT(v3, s_k3, s_h, s_vs, s_p);
        I(op, on) <+ `Y(s_y11_g, s_y11_c, v3) + `Y(s_y12_g, s_y12_c, v4);
        I(outp, outn) <+ `YW(e, s_y21_g, s_y21_c, v3c) + `Y(s_y22_g, s_y22_c, v4);

        // wire loads
        I(inp, vss) <+ cw_in*ddt(V(inp, vss));
        I(inn, vss) <+ cw_in*ddt(V(inn, vss));
        I(ap, vss) <+ cw_ap*ddt(V(ap, vss));
        I(an, vss) <+ cw_ap*ddt(V(an, vss));
        I(op, vss) <+ cw_op*ddt(V(op, vss));
        I(on, vss) <+ cw_op*ddt(V(on, vss));
        I(outp, vss) <+ cw_out*ddt(V(outp, vss));
        I(outn, vss) <+ cw_out*ddt(V(outn, vss));

        // DC reference of floating nodes; the outputs at their level, vdd when off
        vo = e*s_vo + (1 - e)*V(vdd, vss);
        I(inp, vss) <+ V(inp, vss)/rdc;
        I(inn, vss) <+ V(inn, vss)/rdc;
        I(ap, vss) <+ V(ap, vss)/rdc;
        I(an, vss) <+ V(an, vss)/rdc;
        I(outp, vss) <+ (V(outp, vss) - vo)/rdc;
        I(outn, vss) <+ (V(outn, vss) - vo)/rdc;
    end
endmodule
