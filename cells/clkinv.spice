* clkinv: DCTS gate inverter, NMOS in an isolated p-well
.subckt clkinv IN OUT TOP BOT VSS
XMP OUT IN TOP TOP sky130_fd_pr__pfet_01v8_lvt W=3 L=2
XMN OUT IN BOT BOT sky130_fd_pr__nfet_01v8_lvt W=4 L=1
.ends
