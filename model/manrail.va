// Behavioural model of the Manrail core, fitted from block runs of the transistors

`include "constants.vams"
`include "disciplines.vams"

module manrail(vin, vout, vss, vg);
    inout vin, vout, vss, vg;
    electrical vin, vout, vss, vg;
    electrical slope, kick;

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

    // boost on the slope of VOUT, in V/us
    parameter real tau = 150e-9 from (0:inf);
    parameter real delay = 3e-9 from (0:inf);
    parameter real idn = 100e-6 from [0:inf);
    parameter real ddn = 0.8 from [0:inf);
    parameter real sdn = 5 from (0:inf);
    parameter real pdn = 2 from [1:inf);
    parameter real iup = 100e-6 from [0:inf);
    parameter real dup = 0.8 from [0:inf);
    parameter real sup = 5 from (0:inf);
    parameter real pup = 2 from [1:inf);

    real thermal, vsg, vsd, inversion, veff, vdsat, ipass;
    real error, idrive, fall, rise, iboost;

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

        // slope of VOUT through the coupling lag, 1 V across the node per V/us
        I(slope, vss) <+ V(slope, vss) + ddt(tau * V(slope, vss)) - 1e-6 * ddt(V(vout, vss));

        // class-B boost, zero while VOUT stands still
        fall = max(-V(slope, vss) - ddn, 0) / sdn;
        rise = max(V(slope, vss) - dup, 0) / sup;
        iboost = -idn * (1 - exp(-pow(fall + 1e-12, pdn))) + iup * (1 - exp(-pow(rise + 1e-12, pup)));

        // the stages' own delay, 1 V across the node per uA
        I(kick, vss) <+ V(kick, vss) + ddt(delay * V(kick, vss)) - 1e6 * iboost;

        I(vg, vss) <+ -(idrive + 1e-6 * V(kick, vss));
    end
endmodule
