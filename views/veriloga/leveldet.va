// Behavioural model of leveldet: a supply comparator with hysteresis, its quiescent current and the load switch from VDD to VLOAD.
`include "disciplines.vams"

module leveldet(VDD, VSS, OUT, OUTB, VLOAD);
    inout VDD, VSS, OUT, OUTB, VLOAD;
    electrical VDD, VSS, OUT, OUTB, VLOAD;

    // Defaults are the extracted det_sweep, det_iq and det_step figures at tt 27 C
    // (signoff sim BENCH --corner tt --samples 0 --at temp=27).
    parameter real trip = 1.174 from (0:inf);     // rising trip, V
    parameter real hyst = 0.120 from [0:inf);     // rising minus falling trip, V
    parameter real iq = 7.25e-9 from [0:inf);     // supply current at 1.2 V, A
    parameter real ron = 268.0 from (0:inf);      // load switch on, ohm
    parameter real roff = 1e13 from (0:inf);      // load switch off, ohm
    parameter real rout = 100e3 from (0:inf);     // OUT and OUTB drive, ohm
    parameter real tresp = 0.242e-3 from (0:inf); // answer to a VDD step (det_step response), s

    real vdd, high, threshold, on, cout, closed;

    analog begin
        vdd = V(VDD, VSS);

        // OUT and OUTB settle with rout and cout, so that after a step OUT
        // crosses half of VDD tresp later.
        cout = tresp / (ln(2.0) * rout);

        // Hysteresis follows OUT itself, as the transistor-level leg does, so
        // the state lives in the OUT node and a DC point is bistable between the trips.
        high = 0.5 * (1.0 + tanh((V(OUT, VSS) - 0.5 * vdd) / 0.01));
        threshold = trip - hyst * high;
        on = 0.5 * (1.0 + tanh((vdd - threshold) / 1e-3));

        I(OUT, VSS) <+ (V(OUT, VSS) - on * vdd) / rout + cout * ddt(V(OUT, VSS));
        I(OUTB, VSS) <+ (V(OUTB, VSS) - (1.0 - on) * vdd) / rout + cout * ddt(V(OUTB, VSS));

        // The switch closes within 0.5 mV of OUT crossing half of VDD, so
        // that VLOAD answers a step when OUT does.
        closed = 0.5 * (1.0 + tanh((V(OUT, VSS) - 0.5 * vdd) / 1e-4));
        I(VDD, VLOAD) <+ V(VDD, VLOAD) * (closed / ron + 1.0 / roff);
        I(VDD, VSS) <+ iq * tanh(vdd / 0.1);
    end
endmodule
