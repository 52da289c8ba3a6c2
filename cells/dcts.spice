* dcts: PMOS DCTS pass device, well tied to B
.subckt dcts A B G VSS
XM1 B G A B sky130_fd_pr__pfet_01v8_lvt W=6 L=1
.ends
