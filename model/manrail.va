// Behavioural model of the Manrail core, fitted from block runs of the transistors

`include "constants.vams"
`include "disciplines.vams"

module manrail(vin, vout, vss, vg);
    inout vin, vout, vss, vg;
    electrical vin, vout, vss, vg;
    electrical sense_dn, sense_up, load_dn, load_up, mirror_dn, mirror_up;

    // pass device MP
    parameter real kp = 10e-3 from (0:inf);
    parameter real vth = 0.45;
    parameter real nfactor = 1.4 from (0:inf);
    parameter real sigma = 0.05;
    parameter real alpha = 1.3 from [1:inf);
    parameter real lambda = 0.1 from [0:inf);
    parameter real vdsat_gain = 0.5 from [0:inf);
    parameter real vdsat_min = 0.05 from (0:inf);

    // gate node
    parameter real cg = 2e-12 from [0:inf);
    parameter real cm = 13e-12 from [0:inf);

    // static drive into VG
    parameter real vset = 1.2;
    parameter real isat = 1e-6 from [0:inf);
    parameter real width = 0.07 from (0:inf);
    parameter real ilow = 12e-6 from [0:inf);
    parameter real elow = 0.08 from [0:inf);
    parameter real wlow = 0.03 from (0:inf);
    parameter real ideep = 6e-6 from [0:inf);
    parameter real edeep = 0.15 from [0:inf);
    parameter real wdeep = 0.05 from (0:inf);
    parameter real ihigh = 8e-6 from [0:inf);
    parameter real ehigh = 0.08 from [0:inf);
    parameter real whigh = 0.03 from (0:inf);
    parameter real vg_ref = 1.3;
    parameter real gvg = 0;

    // DN and UP gain stages: a common-gate sense device whose source follows VOUT through
    // a coupling capacitor and is pulled back by its own exponential current (time
    // constant t, scale n), the lag l of its load node, a saturating drive above a dead
    // zone (i, d, s, p) and an output mirror whose pole moves with its current (idle time
    // constant m at idle current y)
    parameter real tdn = 150e-9 from (0:inf);
    parameter real ndn = 0.04 from (0:inf);
    parameter real ldn = 2e-9 from (0:inf);
    parameter real idn = 500e-6 from [0:inf);
    parameter real ddn = 0.02 from [0:inf);
    parameter real sdn = 0.06 from (0:inf);
    parameter real pdn = 1.5 from [1:inf);
    parameter real mdn = 500e-9 from (0:inf);
    parameter real ydn = 0.2e-6 from (0:inf);
    parameter real tup = 60e-9 from (0:inf);
    parameter real nup = 0.2 from (0:inf);
    parameter real lup = 4e-9 from (0:inf);
    parameter real iup = 300e-6 from [0:inf);
    parameter real dup = 0.02 from [0:inf);
    parameter real sup = 0.06 from (0:inf);
    parameter real pup = 1.5 from [1:inf);
    parameter real mup = 500e-9 from (0:inf);
    parameter real yup = 0.2e-6 from (0:inf);

    real thermal, vsg, vsd, inversion, veff, vdsat, ipass;
    real error, idrive, arg_dn, arg_up, pull_dn, pull_up, drive_dn, drive_up;

    analog begin
        thermal = $vt;

        // pass device, alpha-power law with a smooth weak-inversion edge and DIBL
        vsg = V(vin, vg);
        vsd = V(vin, vout);
        inversion = (vsg - vth + sigma * vsd) / (2 * nfactor * thermal);
        // softplus written out, so that Newton's first wild steps cannot overflow exp
        if (inversion > 30)
            veff = 2 * nfactor * thermal * inversion;
        else
            veff = 2 * nfactor * thermal * ln(1 + exp(inversion));
        vdsat = vdsat_gain * veff + vdsat_min;
        ipass = kp * pow(veff + 1e-12, alpha) * (1 + lambda * abs(vsd)) * tanh(vsd / vdsat);
        I(vin, vout) <+ ipass;

        // gate capacitance, MP's Cgs to VIN and CM with Cgd to VOUT
        I(vin, vg) <+ ddt(cg * V(vin, vg));
        I(vg, vout) <+ ddt(cm * V(vg, vout));

        // main loop and window drive, bounded
        error = V(vout, vss) - vset;
        idrive = isat * tanh(error / width)
                 - ilow * 0.5 * (1 + tanh((-error - elow) / wlow))
                 - ideep * 0.5 * (1 + tanh((-error - edeep) / wdeep))
                 + ihigh * 0.5 * (1 + tanh((error - ehigh) / whigh))
                 + gvg * (V(vg, vss) - vg_ref);

        // sense nodes in volts, the DN node moving as VOUT falls and the UP node as it rises:
        // t dx/dt = -t dVOUT/dt + n (1 - exp(x / n)) and its mirror image
        arg_dn = V(sense_dn, vss) / ndn;
        arg_up = V(sense_up, vss) / nup;
        if (arg_dn > 30)
            pull_dn = exp(30) * (1 + arg_dn - 30);
        else
            pull_dn = exp(arg_dn);
        if (arg_up > 30)
            pull_up = exp(30) * (1 + arg_up - 30);
        else
            pull_up = exp(arg_up);
        I(sense_dn, vss) <+ ddt(tdn * (V(sense_dn, vss) + V(vout, vss))) + ndn * (pull_dn - 1);
        I(sense_up, vss) <+ ddt(tup * (V(sense_up, vss) - V(vout, vss))) + nup * (pull_up - 1);

        // load nodes, a first-order lag of the sense nodes
        I(load_dn, vss) <+ V(load_dn, vss) + ddt(ldn * V(load_dn, vss)) - V(sense_dn, vss);
        I(load_up, vss) <+ V(load_up, vss) + ddt(lup * V(load_up, vss)) - V(sense_up, vss);

        // saturating drive above the dead zone, zero while VOUT stands still
        drive_dn = idn * (1 - exp(-pow(max(V(load_dn, vss) - ddn, 0) / sdn + 1e-12, pdn)));
        drive_up = iup * (1 - exp(-pow(max(V(load_up, vss) - dup, 0) / sup + 1e-12, pup)));

        // output mirrors, 1 V across the node per uA: m dy/dt = (u - y)(1 + y / y0)
        I(mirror_dn, vss) <+ ddt(mdn * V(mirror_dn, vss))
                             - (1e6 * drive_dn - V(mirror_dn, vss)) * (1 + max(V(mirror_dn, vss), 0) / (1e6 * ydn));
        I(mirror_up, vss) <+ ddt(mup * V(mirror_up, vss))
                             - (1e6 * drive_up - V(mirror_up, vss)) * (1 + max(V(mirror_up, vss), 0) / (1e6 * yup));

        I(vg, vss) <+ -(idrive - 1e-6 * V(mirror_dn, vss) + 1e-6 * V(mirror_up, vss));
    end
endmodule
