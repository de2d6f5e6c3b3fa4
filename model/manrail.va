// Behavioural model of the Manrail core, fitted from block runs of the transistors

`include "constants.vams"
`include "disciplines.vams"

module manrail(vin, vout, vss, vg);
    inout vin, vout, vss, vg;
    electrical vin, vout, vss, vg;
    electrical sgd, upx, dng, lag_dn, lag_up, mirror_dn, mirror_up;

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

    // coupled nodes: time constant t and scale n of the drop of SGD (MGD's source), the
    // rise of UPX and the drop of DNG, each a capacitor into an exponential restoring current
    parameter real tsgd = 130e-9 from (0:inf);
    parameter real nsgd = 0.04 from (0:inf);
    parameter real tupx = 150e-9 from (0:inf);
    parameter real nupx = 0.12 from (0:inf);
    parameter real tdng = 300e-9 from (0:inf);
    parameter real ndng = 0.5 from (0:inf);

    // gain stages: gain g on the sense device, comparison ratio k, lag l, output headroom h,
    // output mirror with idle time constant m at idle current y, and the laws of the
    // comparison devices (MUX and its copy MDBK on UPX, MUBK on DNG)
    parameter real gdn = 60e-6 from [0:inf);
    parameter real kdn = 3 from [0:inf);
    parameter real ldn = 1.5e-9 from (0:inf);
    parameter real hdn = 2.5e-3 from (0:inf);
    parameter real mdn = 250e-9 from (0:inf);
    parameter real ydn = 1e-6 from (0:inf);
    parameter real gup = 12e-6 from [0:inf);
    parameter real kup = 4 from [0:inf);
    parameter real lup = 1e-9 from (0:inf);
    parameter real hup = 200e-6 from (0:inf);
    parameter real mup = 70e-9 from (0:inf);
    parameter real yup = 0.5e-6 from (0:inf);
    parameter real smux = 0.04 from (0:inf);
    parameter real smubk = 0.045 from (0:inf);

    real thermal, vsg, vsd, inversion, veff, vdsat, ipass;
    real error, idrive, mux, excess_dn, excess_up, drive_dn, drive_up;

    // exp continued as a straight line above 30, so that Newton's first wild steps cannot overflow
    analog function real limited_exp;
        input argument;
        real argument;
        begin
            if (argument > 30)
                limited_exp = exp(30) * (1 + argument - 30);
            else
                limited_exp = exp(argument);
        end
    endfunction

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

        // coupled nodes in volts, each with the sign of its own motion:
        // t dx/dt = -t dVOUT/dt + n (1 - exp(x / n)) for the drops, +t dVOUT/dt for the rise
        I(sgd, vss) <+ ddt(tsgd * (V(sgd, vss) + V(vout, vss))) + nsgd * (limited_exp(V(sgd, vss) / nsgd) - 1);
        I(upx, vss) <+ ddt(tupx * (V(upx, vss) - V(vout, vss))) + nupx * (limited_exp(V(upx, vss) / nupx) - 1);
        I(dng, vss) <+ ddt(tdng * (V(dng, vss) + V(vout, vss))) + ndng * (limited_exp(V(dng, vss) / ndng) - 1);

        // mirror lags
        I(lag_dn, vss) <+ V(lag_dn, vss) + ddt(ldn * V(lag_dn, vss)) - V(sgd, vss);
        I(lag_up, vss) <+ V(lag_up, vss) + ddt(lup * V(lag_up, vss)) - V(upx, vss);

        // comparison nodes: the sense copy against the other direction's coupled device
        mux = limited_exp(V(upx, vss) / smux);
        excess_dn = gdn * (limited_exp(V(lag_dn, vss) / nsgd) - kdn * mux);
        excess_up = gup * (limited_exp(V(lag_up, vss) / smux) - kup * limited_exp(V(dng, vss) / smubk));
        drive_dn = hdn * (1 - exp(-max(excess_dn, 0) / hdn));
        drive_up = hup * (1 - exp(-max(excess_up, 0) / hup));

        // output mirrors, 1 V across the node per uA: m dy/dt = (u - y)(1 + y / y0)
        I(mirror_dn, vss) <+ ddt(mdn * V(mirror_dn, vss))
                             - (1e6 * drive_dn - V(mirror_dn, vss)) * (1 + max(V(mirror_dn, vss), 0) / (1e6 * ydn));
        I(mirror_up, vss) <+ ddt(mup * V(mirror_up, vss))
                             - (1e6 * drive_up - V(mirror_up, vss)) * (1 + max(V(mirror_up, vss), 0) / (1e6 * yup));

        I(vg, vss) <+ -(idrive - 1e-6 * V(mirror_dn, vss) + 1e-6 * V(mirror_up, vss));
    end
endmodule
