// HENMO mixer model

`include "constants.vams"
`include "disciplines.vams"

module henmo_mixer(vdd, vss, gp, gn, lop, lon, ifp, ifn, iref, en,
                   trim5, trim4, trim3, trim2, trim1, trim0);
    inout vdd, vss, gp, gn, lop, lon, ifp, ifn, iref, en;
    inout trim5, trim4, trim3, trim2, trim1, trim0;
    electrical vdd, vss, gp, gn, lop, lon, ifp, ifn, iref, en;
    electrical trim5, trim4, trim3, trim2, trim1, trim0;

    // transconductor output in units of im, after the pole at SP and SN
    electrical share;

    // transconductor and switch
    parameter real im = 1e-3 from (0:inf);
    parameter real vm = 0.1 from (0:inf);
    parameter real fp = 1e12 from (0:inf);
    parameter real vs = 0.05 from (0:inf);

    // loads and supply
    parameter real rl = 1e3 from (0:inf);
    parameter real cl = 1e-13 from [0:inf);
    parameter real idc = 4e-4 from [0:inf);
    parameter real iq = 0 from [0:inf);

    // gates, reference pin and trim
    parameter real cin = 0 from [0:inf);
    parameter real gin = 0 from [0:inf);
    parameter real riref = 15e3 from (0:inf);
    parameter real vos = 0;
    parameter real lsb = 0;

    // logic levels are read over 20 mV about half the supply
    parameter real vlogic = 0.02 from (0:inf);

    real v, s, on, code, id, half;

    analog begin
        v = V(gp, gn);
        half = 0.5 * V(vdd, vss);

        // pins read as levels
        on = 0.5 * (1 + tanh((V(en, vss) - half) / vlogic));
        code = 32 * 0.5 * (1 + tanh((V(trim5, vss) - half) / vlogic))
             + 16 * 0.5 * (1 + tanh((V(trim4, vss) - half) / vlogic))
             + 8 * 0.5 * (1 + tanh((V(trim3, vss) - half) / vlogic))
             + 4 * 0.5 * (1 + tanh((V(trim2, vss) - half) / vlogic))
             + 2 * 0.5 * (1 + tanh((V(trim1, vss) - half) / vlogic))
             + 0.5 * (1 + tanh((V(trim0, vss) - half) / vlogic));

        // gate admittance, differential
        I(gp, gn) <+ 0.5 * gin * v + 0.5 * cin * ddt(v);

        // dI = im tanh(v / vm), through one pole
        I(share) <+ V(share) - tanh(v / vm);
        I(share) <+ ddt(V(share)) / (2 * `M_PI * fp);

        // switch of finite slope, s = tanh(vLO / vs)
        s = tanh(V(lop, lon) / vs);

        // differential current, with the offset and trim referred to the loads
        id = on * (im * V(share) * s - (vos + lsb * (code - 32)) / rl);

        // loads, quad sinks, reference input and the rest of the supply
        I(vdd, ifp) <+ V(vdd, ifp) / rl;
        I(vdd, ifn) <+ V(vdd, ifn) / rl;
        I(ifp, vss) <+ on * idc + 0.5 * id + cl * ddt(V(ifp, vss));
        I(ifn, vss) <+ on * idc - 0.5 * id + cl * ddt(V(ifn, vss));
        I(iref, vss) <+ V(iref, vss) / riref;
        I(vdd, vss) <+ on * iq;
    end
endmodule
