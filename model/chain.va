// Envelope model of the tidewake receiver chain, continuous blocks only.
`include "constants.vams"
`include "disciplines.vams"

// MATCH
// Gate amplitude from the source's EMF amplitude through the frozen L-match.
module tidewake_match(emf, gate);
    input emf;
    output gate;
    electrical emf, gate;

    parameter real am = 20.0 from (0:inf);  // gate amplitude per volt of EMF at 915 MHz

    analog V(gate) <+ am * V(emf);
endmodule

// DETECTOR
// The input device's mean current grows as I0(A / vn). The PMOS source keeps
// (1 - k) of the quiescent current, so the diode takes the rest and det_out
// falls by vl ln(1 + (I0 - 1) / k), through the release pole fp.
module tidewake_detector(gate, det_out);
    input gate;
    output det_out;
    electrical gate, det_out;
    electrical step;

    parameter real vq = 1.2 from (0:inf);      // det_out at rest
    parameter real vn = 0.035 from (0:inf);    // Id/gm of the input device
    parameter real vl = 0.035 from (0:inf);    // Id/gm of the load diode
    parameter real k = 0.5 from (0:1];         // diode share of the quiescent current
    parameter real ag = 1.0 from (0:inf);      // share of the gate amplitude that reaches the channel
    parameter real fp = 500e3 from (0:inf);    // release pole

    real x, term, bessel, static_step;
    integer n;

    analog begin
        x = ag * abs(V(gate)) / vn;

        // I0 POWER SERIES
        bessel = 1.0;
        term = 1.0;
        for (n = 1; n <= 40; n = n + 1) begin
            term = term * x * x / (4.0 * n * n);
            bessel = bessel + term;
        end
        static_step = vl * ln(1.0 + (bessel - 1.0) / k);

        // RELEASE POLE
        I(step) <+ V(step) - static_step;
        I(step) <+ ddt(V(step)) / (`M_TWO_PI * fp);

        V(det_out) <+ vq - V(step);
    end
endmodule

// AMPLIFIER
// Inverting gain G on the departure of det_out from rest, band-passed by a
// first-order high-pass at fhp and a first-order low-pass at fbw.
module tidewake_amplifier(amp_in, amp_out);
    input amp_in;
    output amp_out;
    electrical amp_in, amp_out;
    electrical fast, slow;

    parameter real vq = 1.2 from (0:inf);      // amp_in at rest
    parameter real vo = 0.6 from (0:inf);      // amp_out at rest
    parameter real gain = 20.0 from (0:inf);
    parameter real fhp = 2e3 from (0:inf);
    parameter real fbw = 1e6 from (0:inf);

    analog begin
        // LOW-PASS AT THE BANDWIDTH
        I(fast) <+ V(fast) - (V(amp_in) - vq);
        I(fast) <+ ddt(V(fast)) / (`M_TWO_PI * fbw);

        // DC FEEDBACK
        I(slow) <+ V(slow) - V(fast);
        I(slow) <+ ddt(V(slow)) / (`M_TWO_PI * fhp);

        V(amp_out) <+ vo - gain * (V(fast) - V(slow));
    end
endmodule

// COMPARATOR
// Continuous stand-in for the clocked comparator; vs only shapes the edge.
module tidewake_comparator(inp, inn, out);
    input inp, inn;
    output out;
    electrical inp, inn, out;

    parameter real vdd = 1.8 from (0:inf);
    parameter real vs = 1e-3 from (0:inf);

    analog V(out) <+ 0.5 * vdd * (1.0 + tanh((V(inp) - V(inn)) / vs));
endmodule
