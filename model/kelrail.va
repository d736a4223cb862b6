// kelrail buffer, behavioural model fitted from the block benches of one corner

`include "disciplines.vams"

module kelrail(INP, SENSE, OUT, IBIAS, VDD, VSS, GAIN2, REF);
    inout INP, SENSE, OUT, IBIAS, VDD, VSS, GAIN2, REF;
    electrical INP, SENSE, OUT, IBIAS, VDD, VSS, GAIN2, REF;
    // divider midpoint, the output pfet's and nfet's gates, and the filter states
    electrical MID, GP, GN, GPB, INY, INZ, MPY, MPZ, MNY, MNZ, MOY, MOZ;

    // common-mode breakpoints (V above VSS) and the tables on them
    parameter real cm0 = 0.0;
    parameter real cm1 = 0.1;
    parameter real cm2 = 0.3;
    parameter real cm3 = 0.6;
    parameter real cm4 = 0.9;
    parameter real cm5 = 1.2;
    parameter real cm6 = 1.5;
    parameter real cm7 = 1.7;
    parameter real cm8 = 1.8;
    // input transconductance, into GP and GN together (S)
    parameter real gm0 = 135e-6;
    parameter real gm1 = 135e-6;
    parameter real gm2 = 135e-6;
    parameter real gm3 = 135e-6;
    parameter real gm4 = 135e-6;
    parameter real gm5 = 135e-6;
    parameter real gm6 = 135e-6;
    parameter real gm7 = 135e-6;
    parameter real gm8 = 135e-6;
    // share of it that reaches GP through the top cascode
    parameter real sp0 = 0.1;
    parameter real sp1 = 0.1;
    parameter real sp2 = 0.1;
    parameter real sp3 = 0.1;
    parameter real sp4 = 0.1;
    parameter real sp5 = 0.1;
    parameter real sp6 = 0.1;
    parameter real sp7 = 0.1;
    parameter real sp8 = 0.1;
    // largest first-stage output current (A)
    parameter real is0 = 12e-6;
    parameter real is1 = 12e-6;
    parameter real is2 = 12e-6;
    parameter real is3 = 12e-6;
    parameter real is4 = 12e-6;
    parameter real is5 = 12e-6;
    parameter real is6 = 12e-6;
    parameter real is7 = 12e-6;
    parameter real is8 = 12e-6;
    // input offset, OUT - INP in unity gain (V)
    parameter real vos0 = 0.0;
    parameter real vos1 = 0.0;
    parameter real vos2 = 0.0;
    parameter real vos3 = 0.0;
    parameter real vos4 = 0.0;
    parameter real vos5 = 0.0;
    parameter real vos6 = 0.0;
    parameter real vos7 = 0.0;
    parameter real vos8 = 0.0;

    // first stage at GP and GN with OUT held: admittance matrix, and the gates' quiescent levels
    parameter real gpp = 110e-6;
    parameter real gpn = -110e-6;
    parameter real gnp = -110e-6;
    parameter real gnn = 110e-6;
    parameter real cpp = 0.7e-12;
    parameter real cpn = 0.0;
    parameter real cnp = 0.0;
    parameter real cnn = 0.3e-12;
    parameter real gpq = 1.2;
    parameter real gnq = 0.5;
    // conductance that GP gains above the top cascode's regulator, as a series RC to VSS
    parameter real gpb = 0.0 from [0:inf);
    parameter real cpb = 0.0 from [0:inf);
    // input current through the folding cascodes: (1 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2)
    parameter real ina1 = 1e-9 from (0:inf);
    parameter real ina2 = 1e-18 from (0:inf);
    parameter real inb1 = 0.0;
    parameter real inb2 = 0.0 from [0:inf);
    // Miller capacitors into GP (through NDN and the top cascode) and GN (through PDN),
    // each with its path in the same form
    parameter real ccp = 1.7e-12 from [0:inf);
    parameter real mpa1 = 1e-9 from (0:inf);
    parameter real mpa2 = 1e-18 from (0:inf);
    parameter real mpb1 = 0.0;
    parameter real mpb2 = 0.0 from [0:inf);
    parameter real ccn = 0.3e-12 from [0:inf);
    parameter real mna1 = 1e-9 from (0:inf);
    parameter real mna2 = 1e-18 from (0:inf);
    parameter real mnb1 = 0.0;
    parameter real mnb2 = 0.0 from [0:inf);
    // the Miller capacitors' load on OUT, in series with the folding nodes
    parameter real moa1 = 1e-9 from (0:inf);
    parameter real moa2 = 1e-18 from (0:inf);
    parameter real mob1 = 0.0;
    parameter real mob2 = 0.0 from [0:inf);
    // output stage: transconductance from each gate, output conductance and capacitance,
    // quiescent current
    parameter real gop = 1e-3 from [0:inf);
    parameter real gon = 1e-3 from [0:inf);
    parameter real go = 30e-6 from (0:inf);
    parameter real co = 0.1e-12 from [0:inf);
    parameter real iqo = 70e-6 from (0:inf);
    // swing limits: how close OUT comes to each rail, and the width of the fade that stops it there
    parameter real vlo = 0.005 from [0:inf);
    parameter real vhi = 0.005 from [0:inf);
    parameter real vfade = 0.001 from (0:inf);
    // supply current besides the output stage's, and the bias pin's load
    parameter real iq = 180e-6;
    parameter real rbias = 130e3 from (0:inf);
    // gate capacitance of each input
    parameter real cin = 0.4e-12 from [0:inf);
    // gain select: divider resistance SENSE to REF, the capacitor across its upper half,
    // the midpoint's and SENSE's own capacitance, and the GAIN2 threshold width
    parameter real rdiv = 240e3 from (0:inf);
    parameter real cmid = 0.5e-12 from [0:inf);
    parameter real cmidp = 0.05e-12 from [0:inf);
    parameter real csense = 0.05e-12 from [0:inf);
    parameter real vsel = 0.05 from (0:inf);

    real vss, vdd, sel, vinn, cm, gm, share, islew, vos, vid, iin, tin, tmp, tmn, tmo, vin;
    real vgp, vgn, io, isrc, isnk, fadeh, fadel;

    // piecewise-linear table lookup, held flat outside the breakpoints
    analog function real lookup;
        input x, x0, x1, x2, x3, x4, x5, x6, x7, x8, y0, y1, y2, y3, y4, y5, y6, y7, y8;
        real x, x0, x1, x2, x3, x4, x5, x6, x7, x8, y0, y1, y2, y3, y4, y5, y6, y7, y8;
        begin
            if (x <= x0)
                lookup = y0;
            else if (x < x1)
                lookup = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
            else if (x < x2)
                lookup = y1 + (y2 - y1) * (x - x1) / (x2 - x1);
            else if (x < x3)
                lookup = y2 + (y3 - y2) * (x - x2) / (x3 - x2);
            else if (x < x4)
                lookup = y3 + (y4 - y3) * (x - x3) / (x4 - x3);
            else if (x < x5)
                lookup = y4 + (y5 - y4) * (x - x4) / (x5 - x4);
            else if (x < x6)
                lookup = y5 + (y6 - y5) * (x - x5) / (x6 - x5);
            else if (x < x7)
                lookup = y6 + (y7 - y6) * (x - x6) / (x7 - x6);
            else if (x < x8)
                lookup = y7 + (y8 - y7) * (x - x7) / (x8 - x7);
            else
                lookup = y8;
        end
    endfunction

    analog begin
        vss = V(VSS);
        vdd = V(VDD);

        // feedback select and divider
        sel = 0.5 + 0.5 * tanh((V(GAIN2) - 0.5 * (vdd + vss)) / vsel);
        // the capacitor across the upper half is switched in with gain of two only
        I(SENSE, MID) <+ V(SENSE, MID) * 2.0 / rdiv + ddt(sel * cmid * V(SENSE, MID));
        I(MID, REF) <+ V(MID, REF) * 2.0 / rdiv;
        I(MID, VSS) <+ cmidp * ddt(V(MID, VSS));
        I(SENSE, VSS) <+ csense * ddt(V(SENSE, VSS));
        vinn = V(SENSE) + sel * V(MID, SENSE);

        // input gates; each ddt takes a whole charge, since a factor outside it makes OpenVAF
        // add an implicit equation that starts a transient out of step with the operating point
        I(INP, VSS) <+ ddt(cin * V(INP, VSS));
        I(SENSE, VSS) <+ ddt((1.0 - sel) * cin * V(SENSE, VSS));
        I(MID, VSS) <+ ddt(sel * cin * V(MID, VSS));

        // input stage
        cm = 0.5 * (V(INP) + vinn) - vss;
        gm = lookup(cm, cm0, cm1, cm2, cm3, cm4, cm5, cm6, cm7, cm8, gm0, gm1, gm2, gm3, gm4, gm5, gm6, gm7, gm8);
        share = lookup(cm, cm0, cm1, cm2, cm3, cm4, cm5, cm6, cm7, cm8, sp0, sp1, sp2, sp3, sp4, sp5, sp6, sp7, sp8);
        islew = lookup(cm, cm0, cm1, cm2, cm3, cm4, cm5, cm6, cm7, cm8, is0, is1, is2, is3, is4, is5, is6, is7, is8);
        vos = lookup(cm, cm0, cm1, cm2, cm3, cm4, cm5, cm6, cm7, cm8, vos0, vos1, vos2, vos3, vos4, vos5, vos6, vos7, vos8);
        vid = V(INP) - vinn + vos;
        iin = islew * tanh(gm * vid / islew);

        // Each path is a second-order section in two states: Y is the low-pass output and Z is
        // sqrt(a2) times its derivative, so the numerator needs no further ddt; its s^2 term
        // is taken from the section's own equation.
        // input current through the cascodes, 10 uA a volt
        tin = sqrt(ina2);
        I(INY) <+ tin * ddt(V(INY)) - V(INZ);
        I(INZ) <+ tin * ddt(V(INZ)) + ina1 / tin * V(INZ) + V(INY) - 1e5 * iin;
        vin = (1.0 - inb2 / ina2) * V(INY) + (inb1 - inb2 * ina1 / ina2) / tin * V(INZ) + inb2 / ina2 * 1e5 * iin;

        // OUT through each Miller capacitor's cascode path
        tmp = sqrt(mpa2);
        I(MPY) <+ tmp * ddt(V(MPY)) - V(MPZ);
        I(MPZ) <+ tmp * ddt(V(MPZ)) + mpa1 / tmp * V(MPZ) + V(MPY) - V(OUT, VSS);
        tmn = sqrt(mna2);
        I(MNY) <+ tmn * ddt(V(MNY)) - V(MNZ);
        I(MNZ) <+ tmn * ddt(V(MNZ)) + mna1 / tmn * V(MNZ) + V(MNY) - V(OUT, VSS);
        tmo = sqrt(moa2);
        I(MOY) <+ tmo * ddt(V(MOY)) - V(MOZ);
        I(MOZ) <+ tmo * ddt(V(MOZ)) + moa1 / tmo * V(MOZ) + V(MOY) - V(OUT, VSS);

        // first stage at the gates; the input current pulls them down
        vgp = V(GP, VSS) - gpq;
        vgn = V(GN, VSS) - gnq;
        I(GP, VSS) <+ gpp * vgp + gpn * vgn + cpp * ddt(V(GP, VSS)) + cpn * ddt(V(GN, VSS));
        I(GN, VSS) <+ gnp * vgp + gnn * vgn + cnp * ddt(V(GP, VSS)) + cnn * ddt(V(GN, VSS));
        I(GP, GPB) <+ (gpb + 1e-12) * V(GP, GPB);
        I(GPB, VSS) <+ cpb * ddt(V(GPB, VSS));
        I(GP, VSS) <+ share * 1e-5 * vin;
        I(GN, VSS) <+ (1.0 - share) * 1e-5 * vin;

        // the Miller currents, each the time derivative of its path's output
        I(GP, VSS) <+ -ccp * ddt((1.0 - mpb2 / mpa2) * V(MPY) + (mpb1 - mpb2 * mpa1 / mpa2) / tmp * V(MPZ)
                                 + mpb2 / mpa2 * V(OUT, VSS));
        I(GN, VSS) <+ -ccn * ddt((1.0 - mnb2 / mna2) * V(MNY) + (mnb1 - mnb2 * mna1 / mna2) / tmn * V(MNZ)
                                 + mnb2 / mna2 * V(OUT, VSS));
        I(OUT, VSS) <+ (ccp + ccn) * ddt((1.0 - mob2 / moa2) * V(MOY) + (mob1 - mob2 * moa1 / moa2) / tmo * V(MOZ)
                                         + mob2 / moa2 * V(OUT, VSS));
        I(OUT, VSS) <+ co * ddt(V(OUT, VSS));

        // class-AB output: sourcing and sinking halves, each faded to 2% at its swing limit
        io = -gop * vgp - gon * vgn;
        isrc = 0.5 * (io + sqrt(io * io + 4.0 * iqo * iqo));
        isnk = isrc - io;
        fadeh = 0.5 + 0.5 * tanh((vdd - vhi - V(OUT)) / vfade - 2.0);
        fadel = 0.5 + 0.5 * tanh((V(OUT) - vss - vlo) / vfade - 2.0);
        I(VDD, OUT) <+ isrc * fadeh;
        I(OUT, VSS) <+ isnk * fadel;
        I(OUT, VSS) <+ go * (V(OUT) - 0.5 * (vdd + vss));

        // the rest of the supply current, and the bias pin
        I(VDD, VSS) <+ iq - iqo;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
    end
endmodule
