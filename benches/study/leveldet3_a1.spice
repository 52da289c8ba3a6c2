* Third study, attempt 1: flat limiters, pull-downs on the stack nodes, flat-biased comparator
.subckt leveldet VDD VSS OUT OUTB VLOAD
Xref VDD VSS PB NB detref

* LIMITERS
Xls1 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xls2 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xls3 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xls4 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xlr1 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xlr2 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xlr3 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xlr4 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20

* SENSE STACK
Xst ts VDD s1 VSS sky130_fd_pr__nfet_01v8 W=5 L=4
Xsd s1 s1 es VSS sky130_fd_pr__nfet_01v8 W=2.5 L=2
Xqs VSS VSS es sky130_fd_pr__pnp_05v5_W0p68L0p68

* REFERENCE STACK
Xrt tr VDD r1 VSS sky130_fd_pr__nfet_01v8 W=5 L=4
Xrd1 r1 r1 r2 VSS sky130_fd_pr__nfet_01v8_lvt W=28 L=0.5
Xrd2 r2 r2 r3 VSS sky130_fd_pr__nfet_01v8_lvt W=28 L=0.5
Xrd3 r3 r3 er VSS sky130_fd_pr__nfet_01v8_lvt W=28 L=0.5
Xqr VSS VSS er sky130_fd_pr__pnp_05v5_W3p40L3p40
Xhl tr OUT r1 VSS sky130_fd_pr__nfet_01v8 W=5 L=4

* PULL-DOWNS
Xpds VSS PB s1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16
Xpdr VSS PB r1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8

* COMPARATOR
Xma da r1 tail VSS sky130_fd_pr__nfet_01v8 W=2 L=2
Xmb db s1 tail VSS sky130_fd_pr__nfet_01v8 W=2 L=2
Xmt1 tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xmt2 tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xpa da da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8
Xpw w da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8
Xpb db db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8
Xpc nc db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8
Xnc nc nc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xnw w nc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xne w NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16

* OUTPUT
Xhd OUTB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xi1n OUTB w VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
Xlat OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
Xi2p OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
Xi2n OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5
Xsw VLOAD OUTB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5
Xco OUT VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xcb VDD OUTB sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends leveldet
