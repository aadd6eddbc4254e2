// Square-law NMOS whose vdss is VGS - VT, for the bench's tail probe in the ideal tests

`include "disciplines.vams"

module ideal_probe_nmos(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    parameter real vt = 0.3;
    parameter real kp = 1e-4;

    (* desc = "drain saturation voltage", units = "V" *) real vdss;

    real vds;

    analog begin
        vdss = max(V(g, s) - vt, 0.0);
        vds = V(d, s);
        if (vds >= vdss)
            I(d, s) <+ kp / 2 * vdss * vdss;
        else
            I(d, s) <+ kp * (vdss - vds / 2) * vds;
    end
endmodule
