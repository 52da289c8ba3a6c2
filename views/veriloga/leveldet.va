// Behavioural model of leveldet: a supply comparator with hysteresis, its quiescent current and the load switch from VDD to VLOAD.
`include "disciplines.vams"

module leveldet(VDD, VSS, OUT, OUTB, VLOAD);
    inout VDD, VSS, OUT, OUTB, VLOAD;
    electrical VDD, VSS, OUT, OUTB, VLOAD;

    // Defaults are the extracted det_sweep and det_iq figures at tt 27 C
    // (signoff sim BENCH --corner tt --samples 0 --at temp=27).
    parameter real trip = 1.175 from (0:inf);     // rising trip, V
    parameter real hyst = 0.125 from [0:inf);     // rising minus falling trip, V
    parameter real iq = 7.25e-9 from [0:inf);     // supply current at 1.2 V, A
    parameter real ron = 11.0e3 from (0:inf);     // load switch on, ohm
    parameter real roff = 1e13 from (0:inf);      // load switch off, ohm
    parameter real rout = 100e3 from (0:inf);     // OUT and OUTB drive, ohm
    parameter real cout = 100e-15 from (0:inf);   // OUT and OUTB load, F

    real vdd, high, threshold, on;

    analog begin
        vdd = V(VDD, VSS);

        // Hysteresis follows OUT itself, as the transistor-level leg does, so
        // the state lives in the OUT node and a DC point is bistable between the trips.
        high = 0.5 * (1.0 + tanh((V(OUT, VSS) - 0.5 * vdd) / 0.01));
        threshold = trip - hyst * high;
        on = 0.5 * (1.0 + tanh((vdd - threshold) / 1e-3));

        I(OUT, VSS) <+ (V(OUT, VSS) - on * vdd) / rout + cout * ddt(V(OUT, VSS));
        I(OUTB, VSS) <+ (V(OUTB, VSS) - (1.0 - on) * vdd) / rout + cout * ddt(V(OUTB, VSS));

        I(VDD, VLOAD) <+ V(VDD, VLOAD) * (high / ron + 1.0 / roff);
        I(VDD, VSS) <+ iq * tanh(vdd / 0.1);
    end
endmodule
