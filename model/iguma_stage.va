// ---------------------------------------------------------------------------------------------
// iguma_stage.va: Q1 and its cascode M1, fitted per corner
// ---------------------------------------------------------------------------------------------
`include "disciplines.vams"

module iguma_stage(b, e, c, d, g, s);
    inout b, e, c, d, g, s;
    electrical b, e, c, d, g, s;
    electrical bi, ei, gi;

    // ---- Q1: access resistances
    parameter real rb    = 10     from (0:inf);    // ohm
    parameter real re    = 0.5    from (0:inf);    // ohm

    // ---- Q1: bias point
    parameter real vbe0  = 0.85;                   // V, internal base-emitter
    parameter real vce0  = 0.5;                    // V, internal collector-emitter
    parameter real vbc0  = 0.35;                   // V, internal base-collector
    parameter real ib0   = 20e-6;                  // A
    parameter real ic0   = 5e-3;                   // A

    // ---- Q1: currents as polynomials of the base-emitter voltage
    parameter real gb1   = 0;                      // A/V
    parameter real gb2   = 0;                      // A/V^2
    parameter real gb3   = 0;                      // A/V^3
    parameter real gc1   = 0.2;                    // A/V
    parameter real gc2   = 0;                      // A/V^2
    parameter real gc3   = 0;                      // A/V^3
    parameter real go    = 0;                      // A/V, output conductance

    // ---- Q1: charges
    parameter real cje   = 0;                      // F, base-emitter depletion
    parameter real tf    = 0;                      // s, forward transit time
    parameter real cmu0  = 0;                      // F, internal base-collector
    parameter real cmu1  = 0;                      // F/V, its slope against vbc
    parameter real cbcx  = 0;                      // F, external base-collector
    parameter real ccs   = 0;                      // F, collector-substrate

    // ---- M1: bias point
    parameter real vgs0  = 0.5;                    // V
    parameter real vds0  = 0.5;                    // V
    parameter real vbs0  = -0.5;                   // V
    parameter real id0   = 5e-3;                   // A

    // ---- M1: drain current as a polynomial of the gate-source voltage
    parameter real gm1   = 0.1;                    // A/V
    parameter real gm2   = 0;                      // A/V^2
    parameter real gm3   = 0;                      // A/V^3
    parameter real gds   = 0;                      // A/V
    parameter real gds2  = 0;                      // A/V^2
    parameter real gds3  = 0;                      // A/V^3
    parameter real gx11  = 0;                      // A/V^2, d2Id / dvgs dvds
    parameter real gx21  = 0;                      // A/V^3, vgs^2 vds
    parameter real gx12  = 0;                      // A/V^3, vgs vds^2
    parameter real gmb   = 0;                      // A/V
    parameter real ulim  = 0.1    from (0:inf);    // V, range of the limited gate voltage
    parameter real tau   = 0;                      // s, delay of gm1

    // ---- M1: capacitances
    parameter real cgs   = 0;                      // F
    parameter real cgd   = 0;                      // F
    parameter real cdb   = 0;                      // F
    parameter real csb   = 0;                      // F
    parameter real cgb   = 0;                      // F
    parameter real rg    = 1      from (0:inf);    // ohm, gate

    real v, u, ul, w, vbc, icx;

    analog begin
        // access resistances
        I(b, bi)  <+ V(b, bi) / rb;
        I(ei, e)  <+ V(ei, e) / re;

        // Q1 currents
        v   = V(bi, ei) - vbe0;
        icx = gc1 * v + gc2 * v * v + gc3 * v * v * v;
        I(bi, ei) <+ ib0 + gb1 * v + gb2 * v * v + gb3 * v * v * v;
        I(c, ei)  <+ ic0 + icx + go * (V(c, ei) - vce0);

        // Q1 charges: diffusion charge follows the collector current
        vbc = V(bi, c) - vbc0;
        I(bi, ei) <+ ddt(cje * V(bi, ei) + tf * icx);
        I(bi, c)  <+ ddt(cmu0 * vbc + 0.5 * cmu1 * vbc * vbc);
        I(b, c)   <+ ddt(cbcx * V(b, c));
        I(c, s)   <+ ddt((ccs + csb) * V(c, s));

        // M1 drain current, a cubic of the limited gate voltage ul = ulim tanh(u / ulim). The
        // cubic term is raised by gm1 / (3 ulim^2) so that the series in u keeps gm1, gm2 and gm3;
        // far from the bias point the current stays monotonic, and the operating point unique.
        u  = V(gi, c) - vgs0;
        ul = ulim * tanh(u / ulim);
        w  = V(d, c) - vds0;
        I(g, gi)  <+ V(g, gi) / rg;
        I(d, c)   <+ id0 + gm1 * ul + gm2 * ul * ul + (gm3 + gm1 / (3 * ulim * ulim)) * ul * ul * ul
                     + gds * w + gds2 * w * w + gds3 * w * w * w
                     + gx11 * ul * w + gx21 * ul * ul * w + gx12 * ul * w * w
                     + gmb * (V(s, c) - vbs0);
        I(d, c)   <+ ddt(-tau * gm1 * V(gi, c));

        // M1 capacitances
        I(gi, c)  <+ ddt(cgs * V(gi, c));
        I(gi, d)  <+ ddt(cgd * V(gi, d));
        I(gi, s)  <+ ddt(cgb * V(gi, s));
        I(d, s)   <+ ddt(cdb * V(d, s));
    end
endmodule
