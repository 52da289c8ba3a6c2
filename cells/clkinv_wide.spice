* clkinv_wide: S1 gate inverter, NMOS twice as wide as in clkinv
.subckt clkinv_wide IN OUT TOP BOT VSS
XMP OUT IN TOP TOP sky130_fd_pr__pfet_01v8_lvt W=3 L=2
XMN OUT IN BOT BOT sky130_fd_pr__nfet_01v8_lvt W=8 L=1
.ends
