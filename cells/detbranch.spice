* detbranch: sense stack of the detector, the VDD-gated top strings over the diode strings to the PNP emitter
.subckt detbranch TS VDD S1 ES VSS
Xst11 TS VDD st_1_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2
Xst12 st_1_1 VDD S1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2
Xst21 TS VDD st_2_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2
Xst22 st_2_1 VDD S1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2
Xsd11 S1 S1 sd_1_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2
Xsd12 sd_1_1 S1 ES VSS sky130_fd_pr__nfet_01v8 W=1 L=2
Xsd21 S1 S1 sd_2_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=2
Xsd22 sd_2_1 S1 ES VSS sky130_fd_pr__nfet_01v8 W=1 L=2
.ends
