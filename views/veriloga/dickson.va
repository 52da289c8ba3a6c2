// Behavioural model of the dickson pump: an open-circuit output set by the stage gain, less the switch loss, behind the output resistance N/(f*C).
`include "disciplines.vams"

module dickson(VIN, PH1, PH2, VOUT, VSS);
    inout VIN, PH1, PH2, VOUT, VSS;
    electrical VIN, PH1, PH2, VOUT, VSS;

    parameter integer stages = 6 from [2:12];
    parameter real freq = 100e3 from (0:inf);     // clock frequency, Hz
    parameter real cfly = 10.1e-12 from (0:inf);  // flying capacitance per stage, F
    parameter real alpha = 0.015 from [0:1);      // parasitic share of each node
    parameter real vloss = 0.30 from [0:inf);     // switch loss and incomplete transfer, V

    real vopen, rout, iout;

    analog begin
        vopen = V(VIN, VSS) + stages * V(VIN, VSS) / (1.0 + alpha) - vloss;
        rout = stages / (freq * cfly);
        iout = (vopen - V(VOUT, VSS)) / rout;

        // The pump only delivers charge; a storage node above vopen is not discharged.
        if (iout < 0.0)
            iout = 0.0;
        I(VSS, VOUT) <+ iout;

        // Input charge of all N+1 transfers is drawn from VIN, clock power included.
        I(VIN, VSS) <+ (stages + 1) * iout;
        I(PH1, VSS) <+ 0.0;
        I(PH2, VSS) <+ 0.0;
    end
endmodule
