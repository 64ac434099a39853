// Behavioural model of the KHOLDO loop, continuous time only.

`include "constants.vams"
`include "disciplines.vams"

module kholdo_model(vin, vss, vref, fb, tap, vout);
    inout vin, vss, vref, fb, tap, vout;
    electrical vin, vss, vref, fb, tap, vout;
    electrical v1, v2, mid1, mid2;

    // INPUT STAGE
    parameter real itail = 20u from (0:inf);       // output current at full imbalance
    parameter real vlin1 = 0.1 from (0:inf);       // itail over gm1
    parameter real vos1 = 0;                       // input offset, fb against vref
    parameter real v1q = 0.8;                      // v1 at which the output conductance draws nothing
    parameter real ro1 = 10M from (0:inf);
    parameter real co1 = 1p from [0:inf);

    // GAIN STAGE
    parameter real is2 = 1u from (0:inf);          // ln^2 law of the common-source device, mirrored to v2
    parameter real vt2 = 0.6;
    parameter real n2 = 1.3 from (0:inf);
    parameter real isink = 8u from [0:inf);        // current-source load, the most that v2 can sink
    parameter real v2q = 2.0;                      // v2 at which the output conductance draws nothing
    parameter real ro2 = 10M from (0:inf);
    parameter real co2 = 0.2p from [0:inf);

    // FEED-FORWARD DEVICE
    parameter real isf = 1u from (0:inf);
    parameter real vtf = 0.6;
    parameter real nf = 1.3 from (0:inf);
    parameter real lambdaf = 0 from [0:inf);
    parameter real vdsf = 1.2;                     // drain voltage of the fitted law

    // PASS DEVICE
    parameter real isp = 1m from (0:inf);
    parameter real vtp = 0.7;
    parameter real np = 1.3 from (0:inf);
    parameter real lambdap = 0 from [0:inf);
    parameter real vsdp = 1.8;                     // source-drain voltage of the fitted law
    parameter real vsg_light = 0.9;                // Vsg at the light end of the step
    parameter real vsg_heavy = 1.2;                // Vsg at the heavy end of the step
    parameter real cgs_light = 2p from (0:inf);
    parameter real cgs_heavy = 6p from (0:inf);
    parameter real cgd_light = 1p from (0:inf);
    parameter real cgd_heavy = 1p from (0:inf);
    parameter real cout = 1p from [0:inf);         // vout to vss, besides the load

    // COMPENSATION AND DIVIDER
    parameter real rm1 = 1k from (0:inf);
    parameter real cm1 = 34p from (0:inf);
    parameter real rm2 = 1k from (0:inf);
    parameter real cm2 = 10p from (0:inf);
    parameter real r1 = 30k from (0:inf);
    parameter real r2 = 30k from (0:inf);
    parameter real cfb = 0.1p from [0:inf);
    parameter real ctap = 0.1p from [0:inf);

    real vd, i1, i2, iff, ipass, vsg, width, centre, qgs, cgd;

    // ln^2 law of a MOS from weak to strong inversion
    analog function real ln2law;
        input v, is, vt, n, ut;
        real v, is, vt, n, ut, x, softplus;
        begin
            x = (v - vt) / (2 * n * ut);
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
            ln2law = is * softplus * softplus;
        end
    endfunction

    // Charge of a capacitance that moves from c_low to c_high along a logistic step
    analog function real blended_charge;
        input v, c_low, c_high, centre, width;
        real v, c_low, c_high, centre, width, x, softplus;
        begin
            x = (v - centre) / width;
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
            blended_charge = c_low * v + (c_high - c_low) * width * softplus;
        end
    endfunction

    analog begin
        // INPUT STAGE
        vd = V(fb, vref) - vos1;
        i1 = itail * tanh(vd / vlin1);
        I(v1, vss) <+ -i1 + (V(v1, vss) - v1q) / ro1;
        I(v1, vss) <+ ddt(co1 * V(v1, vss));

        // GAIN STAGE
        // Class A: the mirror pulls v2 up without limit, the load sinks isink at most.
        i2 = ln2law(V(v1, vss), is2, vt2, n2, $vt);
        I(vin, v2) <+ i2;
        I(v2, vss) <+ isink + (V(v2, vss) - v2q) / ro2;
        I(v2, vss) <+ ddt(co2 * V(v2, vss));

        // FEED-FORWARD DEVICE
        iff = ln2law(V(v1, vss), isf, vtf, nf, $vt) * (1 + lambdaf * (V(vout, vss) - vdsf));
        I(vout, vss) <+ iff;

        // PASS DEVICE
        vsg = V(vin, v2);
        ipass = ln2law(vsg, isp, vtp, np, $vt) * (1 + lambdap * (V(vin, vout) - vsdp));
        I(vin, vout) <+ ipass;

        // The gate capacitances move from their light-load to their heavy-load values across the
        // step's gate swing, 10% and 90% of the way at its two ends. Cgd follows Vsg too, as a
        // charge Cgd(Vsg) Vgd, which is not conserved where Cgd changes; it changes little in
        // saturation.
        centre = 0.5 * (vsg_light + vsg_heavy);
        width = abs(vsg_heavy - vsg_light) / (2 * ln(9.0)) + 1e-3;
        qgs = blended_charge(vsg, cgs_light - 0.125 * (cgs_heavy - cgs_light),
                             cgs_light + 1.125 * (cgs_heavy - cgs_light), centre, width);
        cgd = cgd_light + (cgd_heavy - cgd_light) * (1.25 / (1 + exp(-(vsg - centre) / width)) - 0.125);
        I(vin, v2) <+ ddt(qgs);
        I(v2, vout) <+ ddt(cgd * V(v2, vout));
        I(vout, vss) <+ ddt(cout * V(vout, vss));

        // COMPENSATION
        I(v1, mid1) <+ V(v1, mid1) / rm1;
        I(mid1, vout) <+ ddt(cm1 * V(mid1, vout));
        I(v2, mid2) <+ V(v2, mid2) / rm2;
        I(mid2, vout) <+ ddt(cm2 * V(mid2, vout));

        // DIVIDER
        I(vout, tap) <+ V(vout, tap) / r1;
        I(tap, vss) <+ V(tap, vss) / r2;
        I(tap, vss) <+ ddt(ctap * V(tap, vss));
        I(fb, vss) <+ ddt(cfb * V(fb, vss));
    end
endmodule
