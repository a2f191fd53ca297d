// seitia stand-in model

`include "constants.vams"
`include "disciplines.vams"

module seitia_model(inp, outp, outn, vdd, vss);
    inout inp, outp, outn, vdd, vss;
    electrical inp, outp, outn, vdd, vss, out, supply_lp;

    parameter real zt = 562.0 from (0:inf);
    parameter real fpole = 5e9 from (0:inf);
    parameter real vcm = 0.6;
    parameter real vin = 0.6;
    parameter real rin = 1.0 from (0:inf);
    parameter real ksup = 0.03 from [0:inf);
    parameter real fsup = 1e6 from (0:inf);

    real iph, ripple;

    analog begin
        // hold inp and take its current as the photocurrent
        I(inp, vss) <+ (V(inp, vss) - vin) / rin;
        iph = (V(inp, vss) - vin) / rin;

        // high-pass the supply so that its dc gives nothing
        I(supply_lp) <+ V(supply_lp) - V(vdd, vss);
        I(supply_lp) <+ ddt(V(supply_lp) / (2 * `M_PI * fsup));
        ripple = V(vdd, vss) - V(supply_lp);

        // output pole
        I(out) <+ V(out) - zt * iph - ksup * ripple;
        I(out) <+ ddt(V(out) / (2 * `M_PI * fpole));

        V(outp, vss) <+ vcm + V(out) / 2;
        V(outn, vss) <+ vcm - V(out) / 2;
    end
endmodule
