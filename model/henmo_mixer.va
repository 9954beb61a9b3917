// HENMO mixer model

`include "constants.vams"
`include "disciplines.vams"

module henmo_mixer(vdd, vss, gp, gn, lop, lon, ifp, ifn, iref, en,
                   trim5, trim4, trim3, trim2, trim1, trim0);
    inout vdd, vss, gp, gn, lop, lon, ifp, ifn, iref, en;
    inout trim5, trim4, trim3, trim2, trim1, trim0;
    electrical vdd, vss, gp, gn, lop, lon, ifp, ifn, iref, en;
    electrical trim5, trim4, trim3, trim2, trim1, trim0;

    // transconductor output in units of its full current, after the pole at SP and SN
    electrical share;
    // enable state, 0 off and 1 on
    electrical state;

    // transconductor and switch
    parameter real im = 1e-3 from (0:inf);
    parameter real vm = 0.1 from (0:inf);
    parameter real fp = 1e12 from (0:inf);
    parameter real vs = 0.05 from (0:inf);
    // gm follows the reference current to the power xgm
    parameter real xgm = 1 from (0:2];

    // loads with the LO running, one side: rl differential, rcm common mode
    parameter real rl = 1e3 from (0:inf);
    parameter real rcm = 1e3 from (0:inf);
    parameter real cl = 1e-13 from [0:inf);

    // currents at the nominal reference: quad sink a side, and bias with bleed
    parameter real idc = 4e-4 from [0:inf);
    parameter real iq = 0 from [0:inf);

    // trim step and offset at code 32, both at the IF
    parameter real lsb = 0;
    parameter real vos = 0;

    // gates and reference pin
    parameter real cin = 0 from [0:inf);
    parameter real gin = 0 from [0:inf);
    parameter real riref = 15e3 from (0:inf);
    parameter real iref0 = 20e-6 from (0:inf);

    // LO leakage, input noise current (A^2/Hz, differential) and enable time constant
    parameter real cft = 0 from [0:inf);
    parameter real inoise = 0 from [0:inf);
    parameter real tau = 1e-9 from (0:inf);

    // logic levels are read over 20 mV about half the supply
    parameter real vlogic = 0.02 from (0:inf);

    real v, half, target, code, k, on, x, s, unit, id;

    analog begin
        v = V(gp, gn);
        half = 0.5 * V(vdd, vss);

        // pins read as levels
        target = 0.5 * (1 + tanh((V(en, vss) - half) / vlogic));
        code = 32 * 0.5 * (1 + tanh((V(trim5, vss) - half) / vlogic))
             + 16 * 0.5 * (1 + tanh((V(trim4, vss) - half) / vlogic))
             + 8 * 0.5 * (1 + tanh((V(trim3, vss) - half) / vlogic))
             + 4 * 0.5 * (1 + tanh((V(trim2, vss) - half) / vlogic))
             + 2 * 0.5 * (1 + tanh((V(trim1, vss) - half) / vlogic))
             + 0.5 * (1 + tanh((V(trim0, vss) - half) / vlogic));

        // reference pin, k = I(IREF) / iref0
        I(iref, vss) <+ V(iref, vss) / riref;
        k = max(V(iref, vss) / (riref * iref0), 1e-3);

        // enable, first order
        I(state) <+ V(state) - target;
        I(state) <+ tau * ddt(V(state));
        on = V(state);

        // gate admittance and input noise
        I(gp, gn) <+ 0.5 * gin * v + 0.5 * cin * ddt(v);
        I(gp, gn) <+ white_noise(inoise, "input");

        // pair, k im tanh(v / (vm k^(1 - xgm))) through one pole
        I(share) <+ V(share) - tanh(v / (vm * pow(k, 1 - xgm)));
        I(share) <+ ddt(V(share)) / (2 * `M_PI * fp);

        // switch, the steering of a square-law pair, whole at sqrt(2) vs
        x = V(lop, lon) / vs;
        if (abs(x) < sqrt(2)) s = x * sqrt(1 - 0.25 * x * x);
        else if (x > 0) s = 1;
        else s = -1;
        id = on * k * im * V(share) * s;

        // loads and the quad's differential conductance
        I(vdd, ifp) <+ V(vdd, ifp) / rcm + white_noise(4 * `P_K * $temperature / rcm, "load_p");
        I(vdd, ifn) <+ V(vdd, ifn) / rcm + white_noise(4 * `P_K * $temperature / rcm, "load_n");
        I(ifp, ifn) <+ 0.5 * (1 / rl - 1 / rcm) * V(ifp, ifn);

        // quad sinks with the signal
        I(ifp, vss) <+ on * k * idc + 0.5 * id + cl * ddt(V(ifp, vss));
        I(ifn, vss) <+ on * k * idc - 0.5 * id + cl * ddt(V(ifn, vss));

        // trim DAC, 31 units and the offset into IFP, 63 - code into IFN, the rest dumped
        unit = on * k * lsb / rl;
        I(vdd, ifp) <+ 31 * unit + on * k * vos / rl;
        I(vdd, ifn) <+ (63 - code) * unit;
        I(vdd, vss) <+ code * unit;

        // bias and bleed
        I(vdd, vss) <+ on * k * iq;

        // LO leakage
        I(ifp, ifn) <+ cft * ddt(V(lop, lon));
    end
endmodule
