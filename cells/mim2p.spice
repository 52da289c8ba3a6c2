* mim2p: one cap_mim_m3_1 unit for the pump's flying capacitors
.subckt mim2p TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=31.62 L=31.62
.ends
