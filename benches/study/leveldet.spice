* SENSE BRANCH

.subckt detbranch VDD VSS GATE LIMIT
Xs1 VDD VDD s1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1
Xs2 s1 s1 s2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1
Xs3 s2 s2 GATE VSS sky130_fd_pr__nfet_01v8 W=4 L=1
Xdg GATE GATE df VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1
Xdl_1 df LIMIT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1
Xdl_2 df LIMIT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1
.ends

* SHUNT BRANCH

.subckt detshunt VDD VSS GATE LIMIT
Xs1 VDD VDD s1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1
Xs2 s1 s1 s2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1
Xs3 s2 s2 GATE VSS sky130_fd_pr__nfet_01v8 W=4 L=1
Xdg GATE GATE df VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1
Xdl_1 df LIMIT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1
Xdl_2 df LIMIT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1
.ends

* DETECTOR

.subckt leveldet VDD VSS OUT OUTB VLOAD
* reference branch
Xr1 VDD VDD r1 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1
Xr2 r1 r1 r2 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1
Xr3 r2 r2 r3 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1
Xr4 r3 r3 r4 VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1
Xr5 r4 r4 gb VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1
Xrd gb gb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1
* sense branch
Xsense VDD VSS ga gb detbranch
* reference current into the PMOS mirror
Xrm pd gb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1
Xpd pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4
* comparator, x high while the reference leg is the stronger
Xp1 x pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4
Xc x ga VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16.24 L=1
* hysteresis leg, on while OUT is high
Xf x OUT h VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
Xh h ga VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.4 L=1
* output inverters, pull-ups starved by the reference current
Xos1 os1 pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4
Xop1 OUT x os1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5
Xon1 OUT x VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
Xos2 os2 pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4
Xop2 OUTB OUT os2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5
Xon2 OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
* load switch
Xsw VLOAD OUTB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1
* shunt
Xclamp VDD VSS gc gb detshunt
Xq1 sh pd VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4
Xq sh gc VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3.36 L=1
* shunt gate, pulled down by a copy of the reference current
Xqp sg sh VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
Xqn sg gb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1
Xshunt VDD sg VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5
.ends
