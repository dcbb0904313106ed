// GIBAT behavioural model: the five blocks as two-ports at f0, with smooth compressors
`include "disciplines.vams"
`include "constants.vams"

// y = g + j b at f0, applied to signal x
`define Y(g, b, x) ((g)*(x) + (b)/w0*ddt(x))
// pin read as a level
`define LVL(x) (0.5*(1 + tanh((V(x, vss) - 0.5*V(vdd, vss))/vpin)))
// smooth compressor, small-signal gain 1
`define SAT(x, vs) ((vs)*tanh((x)/(vs)))

module gibat(inp, inn, outp, outn, rng, g3, g2, g1, g0, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    input rng, g3, g2, g1, g0;
    electrical inp, inn, outp, outn, rng, g3, g2, g1, g0, vdd, vss;
    electrical ap, an, op, on;

    parameter real f0 = 2.4e9;
    parameter real vpin = 0.05 from (0:inf);      // pin threshold width (V)
    parameter real rdc = 1e6 from (0:inf);        // DC reference of floating nodes

    // attenuator, high range (bypass): differential two-port
    parameter real a1_y11_g = 0, a1_y11_b = 0, a1_y12_g = 0, a1_y12_b = 0;
    parameter real a1_y21_g = 0, a1_y21_b = 0, a1_y22_g = 0, a1_y22_b = 0;
    parameter real a1_vsat = 10 from (0:inf);     // input-referred, differential peak
    // attenuator, low range
    parameter real a0_y11_g = 0, a0_y11_b = 0, a0_y12_g = 0, a0_y12_b = 0;
    parameter real a0_y21_g = 0, a0_y21_b = 0, a0_y22_g = 0, a0_y22_b = 0;
    parameter real a0_vsat = 10 from (0:inf);

    // core at code 15 and code 0: y(k) = y0 + (k/15) (y15 - y0)
    parameter real c15_y11_g = 0, c15_y11_b = 0, c15_y12_g = 0, c15_y12_b = 0;
    parameter real c15_y21_g = 0, c15_y21_b = 0, c15_y22_g = 0, c15_y22_b = 0;
    parameter real c0_y11_g = 0, c0_y11_b = 0, c0_y12_g = 0, c0_y12_b = 0;
    parameter real c0_y21_g = 0, c0_y21_b = 0, c0_y22_g = 0, c0_y22_b = 0;
    parameter real c_vsat = 10 from (0:inf);      // gm units, at ap-an

    // tank, differential: G || C || L (L centre-tapped to vdd)
    parameter real t_g = 1e-3, t_c = 1e-12 from [0:inf), t_l = 4e-9 from (0:inf);

    // follower: input admittance and Thevenin source
    parameter real s_y11_g = 0, s_y11_b = 0, s_y12_g = 0, s_y12_b = 0;
    parameter real s_av_re = 0.7, s_av_im = 0;
    parameter real s_zo_re = 50 from (0:inf), s_zo_im = 0;
    parameter real s_vsat = 10 from (0:inf);      // at op-on

    // wire loads, each side to vss
    parameter real cw_in = 0 from [0:inf), cw_ap = 0 from [0:inf);
    parameter real cw_op = 0 from [0:inf), cw_out = 0 from [0:inf);

    real w0, r, k, w, v1, v2, v3, v4, vs, v1c, v2c, v3c, zz, yo_g, yo_b, ya_g, ya_b;
    real y11g, y11b, y12g, y12b, y21g, y21b, y22g, y22b;

    analog begin
        w0 = 2*`M_PI*f0;
        v1 = V(inp, inn);
        v2 = V(ap, an);
        v3 = V(op, on);
        v4 = V(outp, outn);

        // state from the pins
        r = `LVL(rng);
        k = 8*`LVL(g3) + 4*`LVL(g2) + 2*`LVL(g1) + `LVL(g0);
        w = k/15;

        // attenuator: range-weighted two-port, compressed forward transfer
        vs = r*a1_vsat + (1 - r)*a0_vsat;
        v1c = `SAT(v1, vs);
        I(inp, inn) <+ r*(`Y(a1_y11_g, a1_y11_b, v1) + `Y(a1_y12_g, a1_y12_b, v2))
                     + (1 - r)*(`Y(a0_y11_g, a0_y11_b, v1) + `Y(a0_y12_g, a0_y12_b, v2));
        I(ap, an) <+ r*(`Y(a1_y21_g, a1_y21_b, v1c) + `Y(a1_y22_g, a1_y22_b, v2))
                   + (1 - r)*(`Y(a0_y21_g, a0_y21_b, v1c) + `Y(a0_y22_g, a0_y22_b, v2));

        // core: units on in proportion to k
        y11g = c0_y11_g + w*(c15_y11_g - c0_y11_g);
        y11b = c0_y11_b + w*(c15_y11_b - c0_y11_b);
        y12g = c0_y12_g + w*(c15_y12_g - c0_y12_g);
        y12b = c0_y12_b + w*(c15_y12_b - c0_y12_b);
        y21g = c0_y21_g + w*(c15_y21_g - c0_y21_g);
        y21b = c0_y21_b + w*(c15_y21_b - c0_y21_b);
        y22g = c0_y22_g + w*(c15_y22_g - c0_y22_g);
        y22b = c0_y22_b + w*(c15_y22_b - c0_y22_b);
        v2c = `SAT(v2, c_vsat);
        I(ap, an) <+ `Y(y11g, y11b, v2) + `Y(y12g, y12b, v3);
        I(op, on) <+ `Y(y21g, y21b, v2c) + `Y(y22g, y22b, v3);

        // tank
        I(op, on) <+ t_g*v3 + t_c*ddt(v3);
        V(op, vdd) <+ 0.5*t_l*ddt(I(op, vdd));
        V(on, vdd) <+ 0.5*t_l*ddt(I(on, vdd));

        // follower: i_out = (v_out - Av v_in)/Zo = Yo v_out - (Yo Av) v_in
        v3c = `SAT(v3, s_vsat);
        I(op, on) <+ `Y(s_y11_g, s_y11_b, v3) + `Y(s_y12_g, s_y12_b, v4);
        zz = s_zo_re*s_zo_re + s_zo_im*s_zo_im;
        yo_g = s_zo_re/zz;
        yo_b = -s_zo_im/zz;
        ya_g = yo_g*s_av_re - yo_b*s_av_im;
        ya_b = yo_g*s_av_im + yo_b*s_av_re;
        I(outp, outn) <+ `Y(yo_g, yo_b, v4) - `Y(ya_g, ya_b, v3c);

        // wire loads
        I(inp, vss) <+ cw_in*ddt(V(inp, vss));
        I(inn, vss) <+ cw_in*ddt(V(inn, vss));
        I(ap, vss) <+ cw_ap*ddt(V(ap, vss));
        I(an, vss) <+ cw_ap*ddt(V(an, vss));
        I(op, vss) <+ cw_op*ddt(V(op, vss));
        I(on, vss) <+ cw_op*ddt(V(on, vss));
        I(outp, vss) <+ cw_out*ddt(V(outp, vss));
        I(outn, vss) <+ cw_out*ddt(V(outn, vss));

        // DC reference of floating nodes
        I(inp, vss) <+ V(inp, vss)/rdc;
        I(inn, vss) <+ V(inn, vss)/rdc;
        I(ap, vss) <+ V(ap, vss)/rdc;
        I(an, vss) <+ V(an, vss)/rdc;
        I(outp, vss) <+ V(outp, vss)/rdc;
        I(outn, vss) <+ V(outn, vss)/rdc;
    end
endmodule
