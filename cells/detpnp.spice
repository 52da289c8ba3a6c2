* detpnp: vertical PNP units of the detector, emitters of 0.68 and 3.40 um, each in its own n-well
.subckt detpnp ES ER VSS
XQS VSS VSS ES sky130_fd_pr__pnp_05v5_W0p68L0p68
XQR VSS VSS ER sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
