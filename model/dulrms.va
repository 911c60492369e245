// dulrms true-RMS detector, behavioural model of the implicit square-root loop.

`include "disciplines.vams"
`include "constants.vams"

module dulrms(VDD, VSS, IN, VCM, IREF, OUT);
    inout VDD, VSS, IN, VCM, IREF, OUT;
    electrical VDD, VSS, IN, VCM, IREF, OUT;
    electrical X;       // conveyor's X node, the squarer input
    electrical Y;       // OTA's reference, the input's DC below some 6 kHz
    electrical D;       // DRV less its rest level
    electrical Z;       // DRV's compensation node
    electrical L;       // DRVL's low-passed share of DRV
    electrical A;       // averager gate, referred to VSS
    electrical R;       // root mirror's source-gate voltage
    electrical C;       // clamp current, in uA
    electrical B;       // bias that the signal gates hold, in uA

    // The defaults are round figures. A fitted card (model/dulrms_tt.spice and the other corners)
    // sets every parameter.

    // REFERENCE
    parameter real iref0 = 10e-6;            // IREF at which the bias was fitted
    parameter real rref = 80e3 from (0:inf); // IREF pin voltage over its current
    parameter real kref = 6.0;               // bias current from VDD per A of IREF
    parameter real kib = 8.0;                // supply per A of Ib, besides the pair and the output

    // CONVEYOR
    parameter real rin = 20e3 from (0:inf);
    parameter real ry = 5e6 from (0:inf);    // OTA reference from IN, design value
    parameter real cy = 5e-12 from (0:inf);  // OTA reference to VCM, design value
    parameter real gota = 480e-6 from (0:inf);
    parameter real itail = 50e-6 from (0:inf);
    parameter real cdrv = 4.5e-12 from (0:inf); // coupled gate load on DRV
    parameter real rdrv = 60e3 from (0:inf);
    parameter real cz = 1.2e-12 from (0:inf);   // series branch on DRV: Cz and what lies behind it
    parameter real rz = 5e3 from (0:inf);
    parameter real cff = 0.12e-12 from [0:inf); // DRV to X through the pair's gate-drain capacitance
    parameter real ddrv = 1.0;               // VDD less DRV at rest
    parameter real dhigh = 0.02;             // DRV's closest approach to VDD
    parameter real vlow = 0.9;               // DRV's lowest level, above VSS
    parameter real gpair = 40e-6 from (0:inf);  // DRV to pair current at ibref
    parameter real ibref = 3.57e-6 from (0:inf);
    parameter real pexp = 0.7;               // gpair follows Ib to this power

    // SQUARER
    // law factor at three bias currents, interpolated in ln(Ib)
    parameter real ib1 = 1.07e-6 from (0:inf);
    parameter real ib2 = 3.57e-6 from (0:inf);
    parameter real ib3 = 10.7e-6 from (0:inf);
    parameter real law1 = 1.25 from (0:inf);
    parameter real law2 = 1.15 from (0:inf);
    parameter real law3 = 1.06 from (0:inf);
    parameter real taurest = 2.8e-6 from (0:inf);  // DRVL's low-pass
    parameter real hrest = 0.03 from [0:1);        // rest gates' share of DRV at high frequency
    parameter real dcterm = 0.0;             // DC term left in SUM, against 2 Ib
    parameter real taugate = 8e-6 from (0:inf);    // gates' restore to the reference diodes

    // MIRRORS AND AVERAGER
    parameter real nfb = 4.5 from (0:inf);   // feedback ratio
    parameter real cav = 21e-12 from (0:inf);
    parameter real avis = 1e-6 from (0:inf); // averager diode, EKV form
    parameter real avvt = 0.7;
    parameter real avn = 1.3 from (0:inf);
    parameter real mf = 1.0 from (0:inf);    // averager outputs against its diode
    parameter real mo = 1.0 from (0:inf);

    // ROOT MIRROR AND OUTPUT
    parameter real kroot = 6.0 from (0:inf);
    parameter real cr = 7.8e-12 from (0:inf);
    parameter real rtis = 1e-6 from (0:inf); // root mirror diode, EKV form
    parameter real rtvt = 0.8;
    parameter real rtn = 1.3 from (0:inf);
    parameter real rout = 22e3 from (0:inf);

    // START-UP
    parameter real itrickle = 1.3e-9 from [0:inf);
    parameter real ipd = 50e-9 from [0:inf);
    parameter real tauclamp = 4e-6 from (0:inf);

    real ut, bias, vdd;
    real iav, ifb, ib, ibg, law, g, u, ur;
    real ipair, isum, irest, isq, inp, ipp;
    real vdrv, ir, want;

    analog function real ekv;
        input v, is, vt, n, ut;
        real v, is, vt, n, ut, x;
        begin
            x = (v - vt) / (2 * n * ut);
            if (x > 40)
                ekv = is * x * x;
            else
                ekv = is * pow(ln(1 + exp(x)), 2);
        end
    endfunction

    analog function real softplus;
        input x, w;
        real x, w;
        begin
            if (x / w > 40)
                softplus = x;
            else
                softplus = w * ln(1 + exp(x / w));
        end
    endfunction

    // Pair current against 4 Ib, and the sum of both sides against Ib. Inside the range
    // |u| < 1/law the off side never cuts off; beyond it the off side stays at its least.
    analog function real pairlaw;
        input u, law;
        real u, law, a;
        begin
            a = abs(u);
            if (a <= 1 / law)
                pairlaw = u;
            else if (u > 0)
                pairlaw = (2 * a + law * a * a + 1 / law) / 4;
            else
                pairlaw = -(2 * a + law * a * a + 1 / law) / 4;
        end
    endfunction

    analog function real sumlaw;
        input u, law;
        real u, law, a;
        begin
            a = abs(u);
            if (a <= 1 / law)
                sumlaw = 2 + 2 * law * a * a;
            else
                sumlaw = 2 + 2 * a + law * a * a - 1 / law;
        end
    endfunction

    analog begin
        ut = $vt;
        vdd = V(VDD, VSS);

        // REFERENCE
        I(IREF, VSS) <+ V(IREF, VSS) / rref;
        bias = max(V(IREF, VSS) / rref / iref0, 0);

        // AVERAGER AND FEEDBACK
        iav = ekv(V(A, VSS), avis, avvt, avn, ut);
        ifb = mf * iav + bias * itrickle + 1e-6 * V(C);
        ib = max(nfb * ifb, 1e-12);

        // GATE BIAS
        // The reference diodes follow Ib at once, the signal and rest gates through their tees,
        // so after a step the pair squares with the bias it had.
        I(B) <+ V(B) - 1e6 * ib;
        I(B) <+ ddt(taugate * V(B));
        ibg = max(1e-6 * V(B), 1e-12);

        // LAW FACTOR
        if (ibg <= ib2)
            law = law1 + (law2 - law1) * ln(ibg / ib1) / ln(ib2 / ib1);
        else
            law = law2 + (law3 - law2) * ln(ibg / ib2) / ln(ib3 / ib2);
        law = min(max(law, 0.5), 2.0);

        // SQUARER
        // u is the signal gates' swing against the one that brings one side to cut-off.
        g = gpair * pow(ibg / ibref, pexp);
        u = g * V(D) / (4 * ibg);
        ur = g * (hrest * V(D) + (1 - hrest) * V(L)) / (4 * ibg);
        ipair = 4 * ibg * pairlaw(u, law);
        isum = ibg * sumlaw(u, law);
        irest = ibg * sumlaw(ur, law);
        isq = isum - irest + 2 * dcterm * ib;
        inp = (isum + ipair) / 2;
        ipp = (isum - ipair) / 2;

        // CONVEYOR
        I(IN, X) <+ V(IN, X) / rin;
        I(X, VSS) <+ inp;
        I(VDD, X) <+ ipp;
        I(IN, Y) <+ V(IN, Y) / ry;
        I(Y, VCM) <+ ddt(cy * V(Y, VCM));
        I(D) <+ -bias * itail * tanh(gota * V(X, Y) / (bias * itail + 1e-12));
        I(D) <+ V(D) / rdrv + ddt(cdrv * V(D));
        I(D, Z) <+ V(D, Z) / rz;
        I(Z) <+ ddt(cz * V(Z));
        I(X, VSS) <+ -ddt(cff * V(D));

        // DRV SWING
        vdrv = vdd - ddrv + V(D);
        I(D) <+ 1e-3 * (softplus(vdrv - (vdd - dhigh), 0.01) - softplus(vlow - vdrv, 0.01));

        // REST GATES
        I(L) <+ V(L) - V(D);
        I(L) <+ ddt(taurest * V(L));

        // AVERAGER
        // The sinking replicas leave saturation once SUM nears VSS, so a negative Isq
        // stops there instead of pulling the node below the rail.
        I(A, VSS) <+ -isq + iav + ddt(cav * V(A, VSS));
        I(A, VSS) <+ -1e-6 * softplus(-V(A, VSS), 0.02);

        // START-UP CLAMP
        want = softplus(bias * ipd - mf * iav - bias * itrickle, 1e-9);
        I(C) <+ V(C) - 1e6 * want;
        I(C) <+ ddt(tauclamp * V(C));

        // ROOT MIRROR AND OUTPUT
        ir = ekv(V(R), rtis, rtvt, rtn, ut);
        I(R) <+ -mo * iav + ir + ddt(cr * V(R));
        I(VDD, OUT) <+ kroot * ir;
        I(OUT, VSS) <+ V(OUT, VSS) / rout;

        // SUPPLY
        I(VDD, VSS) <+ kref * bias * iref0 + kib * ib;
    end
endmodule
