`include "constants.vams"
`include "disciplines.vams"

// one integrator's amplifier, differential in and out, its output common mode held at vcm. vin and vout are
// the integrator's p side less its n side; the p side is the amplifier's inn pin, so each half inverts:
// inner stages:  x = av vin (1 + s/(2 pi fz)) / (1 + s/(2 pi fp))       (x in phase with the input; the zero is
//                the miller capacitor's path forward)
// output stage:  i(out) = gm x + go vout + co dvout/dt + iclip(vout)        into the amplifier
// clip:          iclip(v) = gclip vsoft (softplus((v - vsw)/vsoft) - softplus((-v - vsw)/vsoft))
// miller:        i(in)  = cf d(vin - x)/dt                                  into the amplifier
// each current is a differential one, split half into each side
`define AMPLIFIER(sp, sn, x, op, on) \
    I(x) <+ V(x) + ddt(V(x))/(`M_TWO_PI*fp) - av*(V(sp, sn) + ddt(V(sp, sn))/(`M_TWO_PI*fz)); \
    I(sp, sn) <+ 0.5*cf*ddt(V(sp, sn) - V(x)); \
    I(op, on) <+ 0.5*(gm*V(x) + go*V(op, on) + co*ddt(V(op, on)) + iclip(V(op, on), vsw, vsoft, gclip)); \
    I(op, vcm) <+ gcm*(0.5*(V(op) + V(on)) - V(vcm)); \
    I(on, vcm) <+ gcm*(0.5*(V(op) + V(on)) - V(vcm));

module tournel_va(inp, inn, outp, outn, vcm);
    // ln(1 + e^x) without overflow
    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0) + ln(1 + exp(-abs(x)));
    endfunction

    // the output's smooth clip: exponentially small inside +/- vsw, a conductance gclip past it
    analog function real iclip;
        input v, vsw, vsoft, gclip;
        real v, vsw, vsoft, gclip;
        iclip = gclip*vsoft*(softplus((v - vsw)/vsoft) - softplus((-v - vsw)/vsoft));
    endfunction

    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical s1p, s1n, s2p, s2n, s3p, s3n;   // virtual grounds
    electrical y1p, y1n, y2p, y2n;             // outputs of integrators 1 and 2; integrator 3's is the filter's
    electrical x1, x2, x3;                     // the amplifiers' inner differential voltages, to ground

    // the ladder: 0.5 db chebyshev C1-L2-C3 at f0, terminations r, integrators 1 and 2 scaled by a1 and a2
    parameter real f0 = 1e6 from (0:inf);
    parameter real g1 = 1.5963 from (0:inf);
    parameter real g2 = 1.0967 from (0:inf);
    parameter real r = 20e3 from (0:inf);
    parameter real a1 = 0.75 from (0:inf);
    parameter real a2 = 0.55 from (0:inf);
    parameter real rin = r/(2*a1) from (0:inf);    // y1 = -(2 a1 vin + y1 + (a1/a2) y2)/(s C1 R)
    parameter real r11 = r from (0:inf);
    parameter real r12 = r*a2/a1 from (0:inf);
    parameter real r21 = r*a1/a2 from (0:inf);     // y2 = (a2/a1 y1 + a2 y3)/(s C2 R), inputs crossed
    parameter real r23 = r/a2 from (0:inf);
    parameter real r32 = r*a2 from (0:inf);        // y3 = -(y2/a2 + y3)/(s C3 R)
    parameter real r33 = r from (0:inf);
    parameter real c1 = g1/(`M_TWO_PI*f0*r) from (0:inf);
    parameter real c2 = g2/(`M_TWO_PI*f0*r) from (0:inf);
    parameter real c3 = g1/(`M_TWO_PI*f0*r) from (0:inf);
    parameter real bw = 1 from (0:1];              // share of each bank that integrates: 1 narrow, the kept half's wide

    // the amplifier (benches/model.py fits each from the transistors' amplifier at the corner)
    parameter real av = 32 from (0:inf);           // inner stages' dc gain
    parameter real fp = 240e3 from (0:inf);        // inner stages' pole, Hz
    parameter real fz = 16e6 from (0:inf);         // and their zero, Hz
    parameter real gm = 1.25e-3 from (0:inf);       // output transconductance, S
    parameter real go = -67e-6;                    // output conductance, S: negative, the cross-coupled output cells
    parameter real co = 0.14e-12 from [0:inf);     // output capacitance, F
    parameter real cf = 6.5e-12 from [0:inf);      // miller capacitor from the inner stages' output to the input, F
    parameter real vsw = 1.0 from (0:inf);         // differential output swing, V
    parameter real vsoft = 0.08 from (0:inf);      // softness of the clip, V
    parameter real gclip = 10e-3 from [0:inf);     // conductance that holds the output past vsw, S
    parameter real gcm = 10e-3 from (0:inf);       // cmfb: output common mode to vcm, S

    analog begin
        // integrator 1: bw c1 d(y1 - s1)/dt + (vin - s1)/rin + (y1 - s1)/r11 + (y2 - s1)/r12 = i(amplifier input)
        I(inp, s1p) <+ V(inp, s1p)/rin;
        I(inn, s1n) <+ V(inn, s1n)/rin;
        I(y1p, s1p) <+ V(y1p, s1p)/r11 + bw*c1*ddt(V(y1p, s1p));
        I(y1n, s1n) <+ V(y1n, s1n)/r11 + bw*c1*ddt(V(y1n, s1n));
        I(y2p, s1p) <+ V(y2p, s1p)/r12;
        I(y2n, s1n) <+ V(y2n, s1n)/r12;
        `AMPLIFIER(s1p, s1n, x1, y1p, y1n)

        // integrator 2: its inputs crossed
        I(y1n, s2p) <+ V(y1n, s2p)/r21;
        I(y1p, s2n) <+ V(y1p, s2n)/r21;
        I(outn, s2p) <+ V(outn, s2p)/r23;
        I(outp, s2n) <+ V(outp, s2n)/r23;
        I(y2p, s2p) <+ bw*c2*ddt(V(y2p, s2p));
        I(y2n, s2n) <+ bw*c2*ddt(V(y2n, s2n));
        `AMPLIFIER(s2p, s2n, x2, y2p, y2n)

        // integrator 3: the output
        I(y2p, s3p) <+ V(y2p, s3p)/r32;
        I(y2n, s3n) <+ V(y2n, s3n)/r32;
        I(outp, s3p) <+ V(outp, s3p)/r33 + bw*c3*ddt(V(outp, s3p));
        I(outn, s3n) <+ V(outn, s3n)/r33 + bw*c3*ddt(V(outn, s3n));
        `AMPLIFIER(s3p, s3n, x3, outp, outn)
    end
endmodule
