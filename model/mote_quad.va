// mote_quad: behavioural model of the whole front end (LNA, transformer, mixer, IF loads),
// from the RF pad to the differential IF. Its parameters come from block runs at one corner.
// Continuous time only: every branch is a smooth function of the port voltages.

`include "constants.vams"
`include "disciplines.vams"

module mote_quad(rfin, lop, lon, ifp, ifn, vss);
    inout rfin, lop, lon, ifp, ifn, vss;
    electrical rfin, lop, lon, ifp, ifn, vss;
    electrical rc;  // inner node of the RF port, between rin and cin

    parameter real gain_db = 23.5;                      // conversion voltage gain, RF amplitude of v(rfin, vss) to differential open-circuit IF amplitude v(ifp, ifn), dB
    parameter real iip3_v = 0.1 from (0:inf);           // input third-order intercept, peak amplitude per tone of v(rfin, vss), V
    parameter real if_noise = 0.0 from [0:inf);         // white noise density of the differential open-circuit IF voltage, V/sqrt(Hz)
    parameter real rin = 50.0 from (0:inf);             // RF port series resistance, rfin to vss, ohm
    parameter real cin = 1.0e-12 from (0:inf);          // RF port series capacitance, rfin to vss, F
    parameter real rout = 180.0 from (0:inf);           // IF port resistance per side, ohm
    parameter real vcm = 1.0;                           // IF output common-mode level, V
    parameter real lo_width = 0.05 from (0:inf);        // differential LO voltage over which the switching function changes sign, V

    real x, y, s, vo;

    analog begin
        // RF port: rfin -- rin -- rc -- cin -- vss, noiseless (all noise is referred to the IF)
        I(rfin, rc) <+ V(rfin, rc) / rin;
        I(rc, vss) <+ cin * ddt(V(rc, vss));

        // third-order compression: y = x - (4/3) x^3 / iip3_v^2 + ..., whose two-tone input
        // intercept, where fundamental and IM3 amplitudes meet, is a per-tone amplitude of iip3_v
        x = V(rfin, vss);
        y = 0.5 * iip3_v * tanh(2.0 * x / iip3_v);

        // smooth sign of the LO
        s = tanh(V(lop, lon) / lo_width);

        // a unit square LO passes 2/pi of the RF amplitude to the IF; pi/2 undoes it, so with
        // an ideal square the IF amplitude is the gain times the RF amplitude
        vo = pow(10.0, gain_db / 20.0) * (`M_PI / 2.0) * y * s;

        // IF port: a Thevenin source of +vo/2 and -vo/2 about vcm, through rout on each side
        I(ifp, vss) <+ (V(ifp, vss) - vcm - vo / 2.0) / rout;
        I(ifn, vss) <+ (V(ifn, vss) - vcm + vo / 2.0) / rout;

        // white current noise across the 2 rout between ifp and ifn: the differential
        // open-circuit noise voltage density is if_noise
        I(ifp, ifn) <+ white_noise(if_noise * if_noise / (4.0 * rout * rout), "if_noise");
    end
endmodule
