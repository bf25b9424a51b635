`include "constants.vams"
`include "disciplines.vams"

module coexist_lna_model(rfin, out, vdd, vss);
    inout rfin, out, vdd, vss;
    electrical rfin, out, vdd, vss;
    electrical gate, vddf;

    // input
    parameter real rin = 8 from (0:inf);            // ohm
    parameter real cin = 256e-15 from (0:inf);      // F
    parameter real en = 0 from [0:inf);             // V/sqrt(Hz)

    // transconductance
    parameter real iq = 0.85e-3 from (0:inf);       // A
    parameter real gm = 25e-3 from (0:inf);         // A/V
    parameter real a2 = 0;                          // A/V^2
    parameter real a3 = 0;                          // A/V^3
    parameter real vlow = -10;                      // V, gate voltage below which the current is held
    parameter real vhigh = 10;                      // V, and above which

    // output
    parameter real rout = 250 from (0:inf);         // ohm, to the filtered rail
    parameter real gout = 0 from [0:inf);           // S, to ground
    parameter real vout0 = 1.35;                    // V, OUT at which gout draws no current
    parameter real cout = 100e-15 from [0:inf);     // F
    parameter real vedge = 0.5;                     // V, OUT at M2's triode edge
    parameter real vknee = 0.1 from (0:inf);        // V, fall of OUT below vedge to zero current

    // filtered rail
    parameter real rrail = 250 from (0:inf);        // ohm
    parameter real crail = 125e-12 from (0:inf);    // F

    real v, drive, soft, x, triode, sink;

    analog begin
        // rin is noiseless, so en holds all of the core's noise
        I(rfin, gate) <+ V(rfin, gate) / rin;
        I(rfin, gate) <+ white_noise(en * en / (rin * rin), "input");
        I(gate, vss) <+ ddt(cin * V(gate, vss));

        // transconductance, held past the polynomial's turning points and cut off smoothly at zero
        v = min(max(V(gate, vss), vlow), vhigh);
        drive = iq + gm * v + a2 * v * v + a3 * v * v * v;
        soft = 0.02 * iq;
        if (drive > 0)
            drive = drive + soft * ln(1 + exp(-drive / soft));
        else
            drive = soft * ln(1 + exp(drive / soft));

        // triode law of M2 below vedge
        x = (V(out, vss) - vedge + vknee) / vknee;
        if (x > 0)
            x = x + 0.02 * ln(1 + exp(-x / 0.02));
        else
            x = 0.02 * ln(1 + exp(x / 0.02));
        if (x < 1)
            triode = x * (2 - x);
        else
            triode = 1;
        sink = drive * triode;
        I(out, vss) <+ sink;

        // load and output capacitance
        I(vddf, out) <+ V(vddf, out) / rout;
        I(vddf, out) <+ white_noise(4 * `P_K * $temperature / rout, "rout");
        I(out, vss) <+ gout * (V(out, vss) - vout0);
        I(out, vss) <+ ddt(cout * V(out, vss));

        // rail filter
        I(vdd, vddf) <+ V(vdd, vddf) / rrail;
        I(vdd, vddf) <+ white_noise(4 * `P_K * $temperature / rrail, "rrail");
        I(vddf, vss) <+ ddt(crail * V(vddf, vss));
    end
endmodule
