// dulrms true-RMS detector, behavioural model of the implicit square-root loop.

`include "disciplines.vams"
`include "constants.vams"

// DRV is a seventh terminal so that a bench can read it. Left unconnected it is an internal node,
// and the fitted cards tie it to a node of their subcircuit.
module dulrms(VDD, VSS, IN, VCM, IREF, OUT, DRV);
    inout VDD, VSS, IN, VCM, IREF, OUT, DRV;
    electrical VDD, VSS, IN, VCM, IREF, OUT, DRV;
    electrical X;       // conveyor's X node, the squarer input
    electrical Y;       // OTA's reference, the input's DC below some 6 kHz
    electrical Z;       // DRV's compensation node
    electrical W;       // DRV against VDD, low-passed by the gate restore
    electrical L;       // DRVL against VDD, DRV low-passed for the rest gates
    electrical M;       // DRVL against VDD, low-passed by the rest gates' restore
    electrical A;       // averager gate, referred to VSS
    electrical R;       // root mirror's source-gate voltage
    electrical C;       // clamp current, in uA
    electrical B;       // bias that the signal gates hold, in uA
    electrical BL;      // that bias through one more restore, in uA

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
    parameter real itail = 59e-6 from (0:inf);
    parameter real a0 = 39 from (0:inf);     // DRV against X less Y at DC
    parameter real ddrv = 1.0;               // VDD less DRV at rest, OA's level
    parameter real cdrv = 4.5e-12 from (0:inf); // coupled gate load on DRV
    parameter real gtee = 0 from [0:inf);    // loss in the restore tees, seen through the couplings
    parameter real cz = 1.2e-12 from (0:inf);   // series branch on DRV: Cz and what lies behind it
    parameter real rz = 5e3 from (0:inf);
    parameter real cff = 0.12e-12 from [0:inf); // DRV to X through the pair's gate-drain capacitance
    parameter real dhigh = 0.05 from (0:inf);   // VDD less DRV where the mirror's current falls to 0.76
    parameter real dlow = 0.6;               // Y less the level at which the n side stops sinking
    parameter real wlow = 0.1 from (0:inf);  // the n side's roll-off above that level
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
    parameter real kimb = 0;                 // In - Ip after a change of Ib, against the change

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
    real tail, steer, top, bottom, vdrv, vgate, vrest, ir, want;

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
        I(BL) <+ V(BL) - V(B);
        I(BL) <+ ddt(taugate * V(BL));

        // LAW FACTOR
        if (ibg <= ib2)
            law = law1 + (law2 - law1) * ln(ibg / ib1) / ln(ib2 / ib1);
        else
            law = law2 + (law3 - law2) * ln(ibg / ib2) / ln(ib3 / ib2);
        law = min(max(law, 0.5), 2.0);

        // GATE SWINGS
        // The couplings pass no DC: each gate sees its drive less what its tee has restored.
        vdrv = V(DRV, VSS);
        vgate = V(DRV, VDD) - V(W);
        vrest = hrest * vgate + (1 - hrest) * (V(L) - V(M));

        // SQUARER
        // u is the signal gates' swing against the one that brings one side to cut-off.
        g = gpair * pow(ibg / ibref, pexp);
        u = g * vgate / (4 * ibg);
        ur = g * vrest / (4 * ibg);
        ipair = 4 * ibg * pairlaw(u, law);
        isum = ibg * sumlaw(u, law);
        irest = ibg * sumlaw(ur, law);
        isq = isum - irest + 2 * dcterm * ib;
        inp = (isum + ipair) / 2;
        ipp = (isum - ipair) / 2;

        // CONVEYOR
        // Whatever DC the pair draws from X flows in Rin and, faster than Y follows, in the
        // source too, so it sets X less Y. The n and p gates do not restore exactly together,
        // so each change of Ib puts a transient In - Ip into X.
        I(IN, X) <+ V(IN, X) / rin;
        I(X, VSS) <+ inp;
        I(VDD, X) <+ ipp;
        I(X, VSS) <+ kimb * 1e-6 * (V(B) - V(BL));
        I(X, VSS) <+ -ddt(cff * vgate);
        I(IN, Y) <+ V(IN, Y) / ry;
        I(Y, VCM) <+ ddt(cy * V(Y, VCM));

        // OTA
        // steer is the share of the tail that X moves from the n side to the mirror. DRV's own
        // conductance acts as an input offset of (DRV - OA) / a0, so DRV rests at OA + a0 (X - Y).
        // The mirror stops sourcing near VDD, and the n side stops sinking near its tail, which
        // then hands its share to the mirror.
        tail = bias * itail + 1e-12;
        steer = tanh(gota * (V(X, Y) - (V(DRV, VDD) + ddrv) / a0) / tail);
        top = tanh(max(vdd - vdrv, 0) / dhigh);
        bottom = tanh(max(vdrv - V(Y, VSS) + dlow, 0) / wlow);
        I(VSS, DRV) <+ tail * (1 - (1 - steer) * bottom / 2) * top;
        I(DRV, VSS) <+ tail * (1 - steer) * bottom / 2;

        // DRV LOAD
        // A leak of 1 nS to OA keeps DRV defined while the tail is off or saturated. It is taken
        // against VDD, so a supply ramp starts DRV below VSS at -ddrv. Started at VSS instead, DRV
        // falls against VDD during the ramp, kicks the gates and holds the loop off for longer
        // than the transistors do. The tees' loss reaches DRV only above the restore's corner.
        I(DRV, VDD) <+ 1e-9 * (V(DRV, VDD) + ddrv);
        I(DRV, VSS) <+ ddt(cdrv * vdrv);
        I(DRV, Z) <+ V(DRV, Z) / rz;
        I(Z, VSS) <+ ddt(cz * V(Z, VSS));
        I(DRV, VSS) <+ gtee * vgate;

        // RESTORE
        I(W) <+ V(W) - V(DRV, VDD);
        I(W) <+ ddt(taugate * V(W));
        I(L) <+ V(L) - V(DRV, VDD);
        I(L) <+ ddt(taurest * V(L));
        I(M) <+ V(M) - V(L);
        I(M) <+ ddt(taugate * V(M));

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
