* detpnp: vertical PNP units of the detector, four emitters of 0.68 um and one of 3.40 um, each in its own n-well
.subckt detpnp ES ER VSS EH1 EH2 EH3
XQS VSS VSS ES sky130_fd_pr__pnp_05v5_W0p68L0p68
XQH1 VSS VSS EH1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQH2 VSS VSS EH2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQH3 VSS VSS EH3 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQR VSS VSS ER sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
