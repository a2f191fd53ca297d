// seitia behavioural model

`include "disciplines.vams"
`include "constants.vams"

module seitia_model(inp, outp, outn, vdd, vss);
    inout inp, outp, outn, vdd, vss;
    electrical inp, outp, outn, vdd, vss;
    electrical scaled, low_a, low_b, real_pole, pair1_a, pair1_b, pair2_a, pair2_b, all_pass;
    electrical rise_noise, low_noise, supply_hp, supply_low, supply_pole1, supply_pole2;

    // input
    parameter real vin = 0.6 from [0:inf);          // input rest level above vss (V)
    parameter real rin = 50 from (0:inf);           // input resistance (Ohm), photocurrent source only

    // signal path
    parameter real zt = 770 from (0:inf);           // midband transimpedance (Ohm)
    parameter real fl = 200e3 from (0:inf);         // offset-loop pole pair (Hz)
    parameter real ql = 0.7 from (0:inf);           // offset-loop pole pair Q
    parameter real fn = 3e6 from (0:inf);           // offset-loop numerator zero (Hz)
    parameter real fp = 1.8e9 from (0:inf);         // real pole (Hz)
    parameter real fz = 3.2e9;                      // real zero (Hz), negative in the right half plane
    parameter real f1 = 5e9 from (0:inf);           // first pole pair (Hz)
    parameter real q1 = 1.4 from (0:inf);           // first pole pair Q
    parameter real f2 = 9e9 from (0:inf);           // second pole pair (Hz)
    parameter real q2 = 0.5 from (0:inf);           // second pole pair Q
    parameter real fa = 30e9 from (0:inf);          // excess-phase all-pass corner (Hz)

    // output
    parameter real vcm = 0.55;                      // output common mode (V)

    // input-referred noise
    parameter real in_white = 24e-12 from [0:inf);  // white density (A/sqrt(Hz))
    parameter real f_rise = 7e9 from (0:inf);       // where the f-squared part equals the white part (Hz)
    parameter real in_low = 0 from [0:inf);         // low-frequency density at DC (A/sqrt(Hz))
    parameter real f_low = 1e6 from (0:inf);        // low-frequency noise corner (Hz)

    // supply to differential output
    parameter real ks = 0;                          // midband gain (V/V), signed
    parameter real fsh = 100e3 from (0:inf);        // high-pass corner (Hz)
    parameter real ksl = 0;                         // offset-loop path gain (V/V), signed
    parameter real fsl = 300e3 from (0:inf);        // offset-loop path corner (Hz)
    parameter real fsz = 1e12;                      // zero (Hz), negative in the right half plane
    parameter real fsp1 = 1e9 from (0:inf);         // first pole (Hz)
    parameter real fsp2 = 1e10 from (0:inf);        // second pole (Hz)

    real iphoto, wl, w1, w2, feed, supply, out;

    analog begin
        wl = `M_TWO_PI * fl;
        w1 = `M_TWO_PI * f1;
        w2 = `M_TWO_PI * f2;

        // Sense the photocurrent
        I(inp, vss) <+ (V(inp, vss) - vin) / rin;
        iphoto = (V(inp, vss) - vin) / rin;

        // Scale to volts with the input noise added
        // Each internal node has 1 S to ground, so V(scaled) = zt * (iphoto + noise).
        I(scaled) <+ V(scaled) / zt - iphoto;
        I(scaled) <+ white_noise(in_white * in_white, "white");
        // Shape the input noise
        // ngspice's noise analysis drops the ddt terms of a compiled model's node that no
        // terminal voltage reaches, so each noise node is tied to inp by 1e-30 S, which moves
        // no result.
        I(rise_noise) <+ V(rise_noise) - 1e-30 * V(inp, vss);
        I(rise_noise) <+ white_noise(1.0, "rise");
        I(scaled) <+ -in_white / (`M_TWO_PI * f_rise) * ddt(V(rise_noise));
        I(low_noise) <+ V(low_noise) + ddt(V(low_noise)) / (`M_TWO_PI * f_low) - 1e-30 * V(inp, vss);
        I(low_noise) <+ white_noise(1.0, "low");
        I(scaled) <+ -in_low * V(low_noise);

        // Offset loop: (s^2/wl^2 + s/wn) / (s^2/wl^2 + s/(ql wl) + 1)
        I(low_a) <+ ddt(V(low_a)) / wl - V(low_b);
        I(low_b) <+ ddt(V(low_b)) / wl + V(low_b) / ql + V(low_a) - V(scaled);
        feed = V(scaled) - V(low_a) - V(low_b) * (1 / ql - fl / fn);

        // Real pole and zero: (1 + s/wz) / (1 + s/wp)
        I(real_pole) <+ V(real_pole) + ddt(V(real_pole)) / (`M_TWO_PI * fp) - feed;
        feed = V(real_pole) + ddt(V(real_pole)) / (`M_TWO_PI * fz);

        // Pole pairs: 1 / (s^2/w^2 + s/(q w) + 1)
        I(pair1_a) <+ ddt(V(pair1_a)) / w1 - V(pair1_b);
        I(pair1_b) <+ ddt(V(pair1_b)) / w1 + V(pair1_b) / q1 + V(pair1_a) - feed;
        I(pair2_a) <+ ddt(V(pair2_a)) / w2 - V(pair2_b);
        I(pair2_b) <+ ddt(V(pair2_b)) / w2 + V(pair2_b) / q2 + V(pair2_a) - V(pair1_a);

        // Excess phase: (1 - s/wa) / (1 + s/wa)
        I(all_pass) <+ V(all_pass) + ddt(V(all_pass)) / (`M_TWO_PI * fa) - V(pair2_a);
        out = 2 * V(all_pass) - V(pair2_a);

        // Supply: (s/wsh)/(1 + s/wsh) (ksl / (1 + s/wsl) + ks (1 + s/wsz) / ((1 + s/wsp1)(1 + s/wsp2)))
        I(supply_hp) <+ V(supply_hp) + ddt(V(supply_hp)) / (`M_TWO_PI * fsh) - V(vdd, vss);
        I(supply_low) <+ V(supply_low) + ddt(V(supply_low)) / (`M_TWO_PI * fsl) - (V(vdd, vss) - V(supply_hp));
        I(supply_pole1) <+ V(supply_pole1) + ddt(V(supply_pole1)) / (`M_TWO_PI * fsp1) - (V(vdd, vss) - V(supply_hp));
        supply = V(supply_pole1) + ddt(V(supply_pole1)) / (`M_TWO_PI * fsz);
        I(supply_pole2) <+ V(supply_pole2) + ddt(V(supply_pole2)) / (`M_TWO_PI * fsp2) - supply;
        out = out + ks * V(supply_pole2) + ksl * V(supply_low);

        // Drive the outputs
        V(outp, vss) <+ vcm + 0.5 * out;
        V(outn, vss) <+ vcm - 0.5 * out;
    end
endmodule
