* ring_nmos: one nfet whose body is the substrate port B, for the guard ring tests
.subckt ring_nmos D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
