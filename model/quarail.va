// ----------------------------------------------------------------------------------------------------------------
// quarail.va  Quarail channel: Gm, overload, noise, offsets, CM residual, TIAs
// ----------------------------------------------------------------------------------------------------------------
// Default parameters are channel 0's fit from `signoff sim signoff/quarail.toml model --corner typical` (tt, 1.2 V,
// 27 C) on commit 71053ad: every leaf, qr_step included, from its merged extraction (benches/model_bench.py).
// Every bench run fits its own corner and passes its parameters on the .model line. vhead, vsoft and vbit are
// set, not fitted, and the step bits' weight errors are zero.

`include "constants.vams"
`include "disciplines.vams"

module quarail_channel(vdd, vss, inp, inn, voutp, voutn, vref, t0, t1, t2, t3, s0, s1, s2, s3, s4, s5);
    inout vdd, vss, inp, inn, voutp, voutn, vref, t0, t1, t2, t3, s0, s1, s2, s3, s4, s5;
    electrical vdd, vss, inp, inn, voutp, voutn, vref, t0, t1, t2, t3, s0, s1, s2, s3, s4, s5;
    electrical inoise;                                          // noise current, read across 1 Ohm
    electrical yp, dp, yn, dn;                                  // TIA loop states: output and its rate

    // hand-overs of the pair currents
    parameter real vcn        = 0.5183 from (-1.0:3.0);         // N pair half on, V above VSS
    parameter real wn         = 0.03229 from (0:inf);           // N hand-over width, V
    parameter real vcp        = 0.6718 from (-1.0:3.0);         // P pair half on
    parameter real wp         = 0.02749 from (0:inf);

    // transconductance
    parameter real gn         = 2.993e-05;                      // N pair alone at the base tail, S
    parameter real gp         = 2.959e-05;                      // P pair alone at the base tail, S
    parameter real comp       = 0.07392 from [0:0.71];          // fall of gm/Id with pair current
    parameter real flo        = 2.819e-07;                      // Gm fall at VICM = VSS + 0.1 V, S
    parameter real wlo        = 0.03843 from (0:inf);
    parameter real fhi        = 0;                              // Gm fall at VICM = VDD - 0.1 V, S
    parameter real whi        = 0.02735 from (0:inf);

    // large-signal transfer
    parameter real vsn        = 0.06869 from (0:inf);           // N pair tanh width at the base tail, V
    parameter real vsp        = 0.06396 from (0:inf);
    parameter real ilimn      = 2.604e-06 from (0:inf);         // fold clip of the N pair current, A
    parameter real ilimp      = 2.878e-06 from (0:inf);
    parameter real iknee      = 1.095e-07 from (0:inf);         // width of the clips' knee, A
    parameter real kshift     = 0.9639 from [0:2];              // share of |VID| / 2 that a pair source follows

    // input offset, V: a mismatch draw goes here
    parameter real vos        = -2.221e-06;

    // offset step between the pairs, V at wN = 1: a mismatch draw goes here
    parameter real b          = -2.51e-06;

    // step trim: input offset a code at wN = 1 (V), and each bit's weight error (codes)
    parameter real lstep      = -4.576e-05;
    parameter real serr0      = 0;
    parameter real serr1      = 0;
    parameter real serr2      = 0;
    parameter real serr3      = 0;
    parameter real serr4      = 0;
    parameter real serr5      = 0;

    // noise: white levels and flicker corners
    parameter real enn        = 9.115e-10 from [0:inf);         // N pair, V/sqrt(Hz) at its gate
    parameter real fcn        = 1e+06 from [0:inf);             // Hz
    parameter real enp        = 1.754e-08 from [0:inf);
    parameter real fcp        = 3875 from [0:inf);
    parameter real inr        = 2.352e-12 from [0:inf);         // fold, op-amps and Rf, A/sqrt(Hz)
    parameter real fcr        = 607.6 from [0:inf);

    // residual output CM current: offset at the reset code and change a code, A
    parameter real rcn        = 0.5328 from (-1.0:3.0);
    parameter real rwn        = 0.02727 from (0:inf);
    parameter real rcp        = 0.6978 from (-1.0:3.0);
    parameter real rwp        = 0.06403 from (0:inf);
    parameter real icm0       = 6.697e-08;
    parameter real icm0_code  = -1.906e-08;
    parameter real icmv       = 7.259e-08;                      // A/V of VICM - VDD/2
    parameter real icmv_code  = 1.542e-10;
    parameter real icmn       = -2.374e-08;                     // N hand-over step
    parameter real icmn_code  = -1.879e-08;
    parameter real icmp       = -1.41e-08;                      // P hand-over step
    parameter real icmp_code  = 5.754e-08;
    parameter real icmbn      = 5.016e-09;                      // bell at the N hand-over
    parameter real icmbn_code = -3.326e-08;
    parameter real icmbp      = -1.635e-07;                     // bell at the P hand-over
    parameter real icmbp_code = -7.139e-08;

    // TIAs, output stage, supply
    parameter real rf         = 1.766e+05 from (0:inf);         // feedback rhigh, Ohm
    parameter real f0         = 1.553e+05 from (0:inf);         // TIA loop natural frequency, Hz
    parameter real q          = 0.9099 from (0:inf);            // and quality factor
    parameter real vhead      = 0.1 from [0:inf);               // output swing ends this far from each rail
    parameter real vsoft      = 0.01 from (0:inf);              // width of the swing clamp's knee
    parameter real vbit       = 0.02 from (0:inf);              // trim pin threshold width
    parameter real idd        = 1.855e-05 from [0:inf);         // supply current of the channel, A

    real vsup, vicm, vid, an, ap, in, ip, gpn, gpp, gm0, gm, scale, gmn, gmp, rn, rp, code, icm, lo, hi;
    real x, shift, vtn, vtp, idn, idp, id, w0;
    real share, l0, l1, l2, l3, l4, l5, steps, vstep;

    analog function real logistic;
        input x;
        real x;
        logistic = 0.5 * (1.0 + tanh(0.5 * x));
    endfunction

    analog function real soft;
        input x, w;
        real x, w;
        soft = (x > 0) ? x + w * ln(1.0 + exp(-x / w)) : w * ln(1.0 + exp(x / w));
    endfunction

    analog function real soft_abs;
        input x, w;
        real x, w;
        soft_abs = abs(x) + 2 * w * (ln(1.0 + exp(-abs(x) / w)) - ln(2.0));
    endfunction

    analog function real clamp;
        input x, lo, hi, w;
        real x, lo, hi, w;
        clamp = x - soft(x - hi, w) + soft(lo - x, w);
    endfunction

    analog begin
        vsup = V(vdd, vss);
        vicm = (V(inp, vss) + V(inn, vss)) / 2;
        vid  = V(inp, inn);

        // pair currents, in units of the base tail; the N pair's share of the tail current
        an    = logistic((vicm - vcn) / wn);
        ap    = logistic((vcp - vicm) / wp);
        in    = an * (2.0 - ap);
        ip    = ap * (2.0 - an);
        share = in / 2.0;

        // step code from the pins, S0 the LSB. Each DAC unit is steered to one side or the other, so a bit's
        // weight error moves the output by half its size either way; code 32 is the zero.
        l0    = logistic((V(s0, vss) - vsup / 2) / vbit);
        l1    = logistic((V(s1, vss) - vsup / 2) / vbit);
        l2    = logistic((V(s2, vss) - vsup / 2) / vbit);
        l3    = logistic((V(s3, vss) - vsup / 2) / vbit);
        l4    = logistic((V(s4, vss) - vsup / 2) / vbit);
        l5    = logistic((V(s5, vss) - vsup / 2) / vbit);
        steps = l0 + 2 * l1 + 4 * l2 + 8 * l3 + 16 * l4 + 32 * l5 - 32
              + serr0 * (l0 - 0.5) + serr1 * (l1 - 0.5) + serr2 * (l2 - 0.5)
              + serr3 * (l3 - 0.5) + serr4 * (l4 - 0.5) + serr5 * (l5 - 0.5);

        // offset step and its trim, both carried by the N pair's share
        vstep = share * (b + lstep * steps);

        // Gm, and the end falls as a share of the pairs' own
        gpn   = in * (1.0 + comp) / (1.0 + comp * in);
        gpp   = ip * (1.0 + comp) / (1.0 + comp * ip);
        gm0   = gn * gpn + gp * gpp;
        gm    = gm0 - flo * exp((0.1 - vicm) / wlo) - fhi * exp((vicm - vsup + 0.1) / whi);
        scale = gm / gm0;
        gmn   = scale * gn * gpn;
        gmp   = scale * gp * gpp;

        // large signal: each pair's source follows its higher (N) or lower (P) input, so a large VID turns the
        // idle pair on; each pair saturates at its tail current and the fold side clips it
        x     = vid + vos + vstep;
        shift = kshift * soft_abs(x, vsoft) / 2;
        an    = logistic((vicm + shift - vcn) / wn);
        ap    = logistic((vcp - vicm + shift) / wp);
        in    = an * (2.0 - ap);
        ip    = ap * (2.0 - an);
        vtn   = vsn * (1.0 + comp * in) / (1.0 + comp);
        vtp   = vsp * (1.0 + comp * ip) / (1.0 + comp);
        idn   = clamp(gn * in * (1.0 + comp) / (1.0 + comp * in) * vtn * tanh(x / vtn), -ilimn, ilimn, iknee);
        idp   = clamp(gp * ip * (1.0 + comp) / (1.0 + comp * ip) * vtp * tanh(x / vtp), -ilimp, ilimp, iknee);
        id    = scale * (idn + idp) + V(inoise);

        // noise current of the pairs (through their own gm) and of the rest; input-referred it is over Gm^2
        I(inoise) <+ V(inoise);
        I(inoise) <+ white_noise(gmn * gmn * enn * enn, "pair_n");
        I(inoise) <+ flicker_noise(gmn * gmn * enn * enn * fcn, 1.0, "pair_n");
        I(inoise) <+ white_noise(gmp * gmp * enp * enp, "pair_p");
        I(inoise) <+ flicker_noise(gmp * gmp * enp * enp * fcp, 1.0, "pair_p");
        I(inoise) <+ white_noise(inr * inr, "rest");
        I(inoise) <+ flicker_noise(inr * inr * fcr, 1.0, "rest");

        // trim code from the pins, T0 the LSB
        code = logistic((V(t0, vss) - vsup / 2) / vbit) + 2 * logistic((V(t1, vss) - vsup / 2) / vbit)
             + 4 * logistic((V(t2, vss) - vsup / 2) / vbit) + 8 * logistic((V(t3, vss) - vsup / 2) / vbit);

        // residual output CM current, linear in the code
        rn  = logistic((vicm - rcn) / rwn);
        rp  = logistic((rcp - vicm) / rwp);
        icm = (icm0 + icm0_code * (code - 8)) + (icmv + icmv_code * (code - 8)) * (vicm - vsup / 2)
            + (icmn + icmn_code * (code - 8)) * rn + (icmp + icmp_code * (code - 8)) * rp
            + (icmbn + icmbn_code * (code - 8)) * rn * (1 - rn) + (icmbp + icmbp_code * (code - 8)) * rp * (1 - rp);

        // TIA loops, Y'' / w0^2 + Y' / (q w0) + Y = Rf (+-Id / 2 + I_cm), each state on a node of 1 S
        w0 = 2 * `M_PI * f0;
        I(yp) <+ ddt(V(yp)) / w0 - V(dp);
        I(dp) <+ ddt(V(dp)) / w0 + V(dp) / q + V(yp) - rf * (id / 2 + icm);
        I(yn) <+ ddt(V(yn)) / w0 - V(dn);
        I(dn) <+ ddt(V(dn)) / w0 + V(dn) / q + V(yn) - rf * (-id / 2 + icm);

        // outputs, clamped smoothly to the output swing
        lo = vhead;
        hi = vsup - vhead;
        V(voutp, vss) <+ clamp(V(vref, vss) + V(yp), lo, hi, vsoft);
        V(voutn, vss) <+ clamp(V(vref, vss) + V(yn), lo, hi, vsoft);

        I(vdd, vss) <+ idd;
    end
endmodule
