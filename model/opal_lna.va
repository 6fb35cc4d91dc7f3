// Behavioural model of the OPAL LNA from RFIN to OUTP and OUTN, with the notch code as four inputs.
`include "constants.vams"
`include "disciplines.vams"

module opal_lna(rfin, outp, outn, vdd, vss, code0, code1, code2, code3);
    inout rfin, outp, outn, vdd, vss, code0, code1, code2, code3;
    electrical rfin, outp, outn, vdd, vss, code0, code1, code2, code3;
    electrical match, gate, xa, xb, notch;

    // INPUT MATCH
    parameter real rin = 50 from (0:inf);           // ohm, series loss of the match
    parameter real lin = 16n from (0:inf);          // H, gate inductor and degeneration
    parameter real cin = 250f from (0:inf);         // F, DC block in series with the gate capacitance

    // INPUT PAIR
    parameter real gm = 40m from (0:inf);           // S, each path, from the voltage on cin
    parameter real isat = 5m from (0:inf);          // A, current at which the pair compresses
    parameter real ibias = 5m from [0:inf);         // A, each path's quiescent current

    // CASCODE PAIR
    // The two cascodes share their upper gate, so each source sees the other's swing.
    parameter real gself = 30m from (0:inf);        // S, admittance at a cascode source
    parameter real cself = 500f from [0:inf);
    parameter real gcross = 0;                      // S, admittance from the other path's source
    parameter real ccross = 0;
    parameter real gtrans = -30m;                   // S, output current from the own source's voltage
    parameter real ctrans = 0;
    parameter real gtcross = 0;                     // S, output current from the other source's voltage
    parameter real ctcross = 0;
    parameter real osat = 10m from (0:inf);         // A, added output current at which the cascodes leave saturation
    parameter real osharp = 4 from [1:inf);         // sharpness of that limit, 1 soft and large hard

    // LOADS
    parameter real rloadp = 100 from (0:inf);
    parameter real cloadp = 100f from [0:inf);
    parameter real rloadn = 100 from (0:inf);
    parameter real cloadn = 100f from [0:inf);

    // NOTCH
    parameter real rnotch = 10 from (0:inf);        // ohm, series loss at code 0
    parameter real lnotch = 27n from (0:inf);
    parameter real cnotch = 150f from (0:inf);      // F, at code 0
    parameter real cbit0 = 10f from [0:inf);        // F, added by each code bit
    parameter real cbit1 = 20f from [0:inf);
    parameter real cbit2 = 40f from [0:inf);
    parameter real cbit3 = 80f from [0:inf);
    parameter real rbit0 = 0;                       // ohm, change of series loss with each bit
    parameter real rbit1 = 0;
    parameter real rbit2 = 0;
    parameter real rbit3 = 0;
    parameter real vswing = 50m from (0:inf);       // V, width of a code input's threshold

    real vthreshold, bit0, bit1, bit2, bit3, cbank, rbank, ipath_a, ipath_b, xout_p, xout_n, iout_p, iout_n;

    analog begin
        // CODE
        // Each bit turns on smoothly around half the supply, so the model stays continuous.
        vthreshold = V(vdd, vss) / 2;
        bit0 = 0.5 * (1 + tanh((V(code0, vss) - vthreshold) / vswing));
        bit1 = 0.5 * (1 + tanh((V(code1, vss) - vthreshold) / vswing));
        bit2 = 0.5 * (1 + tanh((V(code2, vss) - vthreshold) / vswing));
        bit3 = 0.5 * (1 + tanh((V(code3, vss) - vthreshold) / vswing));
        cbank = cnotch + bit0 * cbit0 + bit1 * cbit1 + bit2 * cbit2 + bit3 * cbit3;
        rbank = rnotch + bit0 * rbit0 + bit1 * rbit1 + bit2 * rbit2 + bit3 * rbit3;

        // INPUT MATCH
        I(rfin, match) <+ V(rfin, match) / rin;
        V(match, gate) <+ lin * ddt(I(match, gate));
        I(gate, vss) <+ ddt(cin * V(gate, vss));

        // INPUT PAIR
        ipath_a = isat * tanh(gm * V(gate, vss) / isat);
        ipath_b = ipath_a;

        // CASCODE SOURCES
        I(xa, vss) <+ ipath_a + gself * V(xa, vss) + cself * ddt(V(xa, vss))
                     + gcross * V(xb, vss) + ccross * ddt(V(xb, vss));
        I(xb, vss) <+ ipath_b + gself * V(xb, vss) + cself * ddt(V(xb, vss))
                     + gcross * V(xa, vss) + ccross * ddt(V(xa, vss));

        // NOTCH FROM XB
        V(xb, notch) <+ rbank * I(xb, notch) + lnotch * ddt(I(xb, notch));
        I(notch, vss) <+ ddt(cbank * V(notch, vss));

        // OUTPUTS
        // The limit acts on added current only, where OUTP falls and M2 and M3 leave saturation. Less
        // current ends at cutoff, which the pair's own limit already holds. Only the resistive transfers
        // pass the limit, because a ddt inside it would be no charge.
        xout_p = (gtrans * V(xa, vss) + gtcross * V(xb, vss)) / osat;
        xout_n = (gtrans * V(xb, vss) + gtcross * V(xa, vss)) / osat;
        iout_p = osat * xout_p / pow(1 + pow(max(xout_p, 0), osharp), 1 / osharp);
        iout_n = osat * xout_n / pow(1 + pow(max(xout_n, 0), osharp), 1 / osharp);
        I(vdd, outp) <+ V(vdd, outp) / rloadp + ddt(cloadp * V(vdd, outp));
        I(vdd, outn) <+ V(vdd, outn) / rloadn + ddt(cloadn * V(vdd, outn));
        I(outp, vss) <+ ibias + iout_p + ctrans * ddt(V(xa, vss)) + ctcross * ddt(V(xb, vss));
        I(outn, vss) <+ ibias + iout_n + ctrans * ddt(V(xb, vss)) + ctcross * ddt(V(xa, vss));
    end
endmodule
