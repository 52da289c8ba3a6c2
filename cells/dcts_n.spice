* dcts_n: NMOS DCTS pass device and start-up device in an isolated p-well
.subckt dcts_n A B G NW VSS
XMPASS B G A A sky130_fd_pr__nfet_01v8_lvt W=4 L=1
XMSTART A A B A sky130_fd_pr__nfet_01v8_lvt W=1 L=1
.ends
