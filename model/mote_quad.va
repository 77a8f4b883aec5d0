// mote_quad: behavioural model of the whole front end (LNA, transformer, mixer, IF loads),
// from the RF pad to the differential IF. Its parameters come from block runs at one corner.
// Continuous time only: every branch is a smooth function of the port voltages.

`include "constants.vams"
`include "disciplines.vams"

module mote_quad(rfin, lop, lon, ifp, ifn, vss);
    inout rfin, lop, lon, ifp, ifn, vss;
    electrical rfin, lop, lon, ifp, ifn, vss;
    electrical rc;  // inner node of the RF port, between rin and cin
    electrical dq;  // inner node whose voltage is d(x^3)/dt / (2 pi f_rf), the cubic's quadrature part

    parameter real gain_db = 23.5;                      // conversion voltage gain, RF amplitude of v(rfin, vss) to differential open-circuit IF amplitude v(ifp, ifn), dB
    parameter real iip3_v = 0.1 from (0:inf);           // input third-order intercept, peak amplitude per tone of v(rfin, vss), V
    parameter real im3_phase = 180.0 from [-180:180];   // phase of the third order against a memoryless expanding cubic, deg: 0 expands the gain, 180 compresses
    parameter real f_rf = 2.44e9 from (0:inf);          // RF frequency at which the cubic's quadrature part has its stated phase, Hz
    parameter real vlim = 0.05 from (0:inf);            // large-signal limit of the RF path, in volts at rfin, V
    parameter real if_noise = 0.0 from [0:inf);         // white noise density of the differential open-circuit IF voltage, V/sqrt(Hz)
    parameter real rin = 50.0 from (0:inf);             // RF port series resistance, rfin to vss, ohm
    parameter real cin = 1.0e-12 from (0:inf);          // RF port series capacitance, rfin to vss, F
    parameter real rout = 180.0 from (0:inf);           // IF port resistance per side, ohm
    parameter real vcm = 1.0;                           // IF output common-mode level, V
    parameter real lo_width = 0.05 from (0:inf);        // differential LO voltage over which the switching function changes sign, V

    real a3, a3c, a3s, c, x, u, y, s, vo;

    analog begin
        // RF port: rfin -- rin -- rc -- cin -- vss, noiseless (all noise is referred to the IF)
        I(rfin, rc) <+ V(rfin, rc) / rin;
        I(rc, vss) <+ cin * ddt(V(rc, vss));

        // RF path: y = vlim tanh(u / vlim), u = x + c x^3 + a3s d(x^3)/dt / (2 pi f_rf). Near f_rf
        // the third order of y is the complex a3 = |a3| exp(j im3_phase), |a3| = (4/3) / iip3_v^2:
        // its size alone sets the two-tone intercept, where fundamental and IM3 amplitudes meet,
        // at a per-tone amplitude of iip3_v; its phase is that of the IM3 against its tones (the
        // derivative leads by 90 deg); vlim sets the fifth order and the limit.
        a3 = (4.0 / 3.0) / (iip3_v * iip3_v);
        a3c = a3 * cos(im3_phase * `M_PI / 180.0);
        a3s = a3 * sin(im3_phase * `M_PI / 180.0);
        // tanh takes 1 / (3 vlim^2) from the third order, which c gives back; a negative c would
        // turn u back, so a compressive in-phase part with vlim above iip3_v/2 keeps c = 0
        c = max(a3c + 1.0 / (3.0 * vlim * vlim), 0.0);
        x = V(rfin, vss);
        // dq: a 1 ohm branch whose current is the derivative, so that no ddt sits inside tanh
        I(dq, vss) <+ V(dq, vss) - ddt(x * x * x) / (2.0 * `M_PI * f_rf);
        u = x + c * x * x * x + a3s * V(dq, vss);
        y = vlim * tanh(u / vlim);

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
