* Third study, attempt a5: attempt a4 with the gate of i1t fed from NB through a long nfet_01v8
.subckt leveldet VDD VSS OUT OUTB VLOAD
Xref VDD VSS PB NB detref

* LIMITERS
* Three pfet units a stack, above the stack current at the trip at 85 C.
Xls1 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xls2 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xls3 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xlr1 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xlr2 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xlr3 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20

* SENSE STACK
Xst ts VDD s1 VSS sky130_fd_pr__nfet_01v8 W=5 L=4
Xsd s1 s1 es VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.5
Xqs VSS VSS es sky130_fd_pr__pnp_05v5_W0p68L0p68
Xcs s1 VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2

* HYSTERESIS
* Three more sense junctions while OUT is high.
Xhs es OUT eh VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5
Xqh1 VSS VSS eh sky130_fd_pr__pnp_05v5_W0p68L0p68
Xqh2 VSS VSS eh sky130_fd_pr__pnp_05v5_W0p68L0p68
Xqh3 VSS VSS eh sky130_fd_pr__pnp_05v5_W0p68L0p68

* REFERENCE STACK
Xrt tr VDD r1 VSS sky130_fd_pr__nfet_01v8 W=5 L=4
Xrd1 r1 r1 r2 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
Xrd2 r2 r2 r3 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
Xrd3 r3 r3 er VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
Xqr VSS VSS er sky130_fd_pr__pnp_05v5_W3p40L3p40

* PULL-DOWNS
* PBR is a pfet_01v8 diode on half a unit. Referred to it, pdr pulls r1 down
* hard once r1 sits near VDD, which only happens after VDD falls.
Xpbr PBR PBR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1
Xnbr1 PBR NB nbr VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xnbr2 nbr NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xpdr VSS PBR r1 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5
Xpds VSS PBR s1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4

* COMPARATOR
Xma da r1 tail VSS sky130_fd_pr__nfet_01v8 W=4 L=4
Xmb db s1 tail VSS sky130_fd_pr__nfet_01v8 W=4 L=4
Xmt1 tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xmt2 tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xpa1 da da pa_mid VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpa2 pa_mid da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpw1 w da pw_mid VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpw2 pw_mid da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpb1 db db pb_mid VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpb2 pb_mid db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpc1 nc db pc_mid VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpc2 pc_mid db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xnc nc nc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xnw w nc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4

* FAIL-SAFE
* ne takes an eighth of a unit from w, a sixteenth of the tail, so that a starved pair leaves OUT low.
* sk does the same by leakage before the reference runs.
Xne1 w NB ne VSS sky130_fd_pr__nfet_01v8 W=1 L=16
Xne2 ne NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
Xsk w VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4

* OUTPUT
* i1t lets i1n pull OUTB down only while the reference runs, so that OUTB
* stays high at power-up. Its four units overcome the single unit of hd.
Xhd OUTB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xi1n OUTB w o1n VSS sky130_fd_pr__nfet_01v8 W=1 L=1
Xi1t o1n nbd VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4

* The reference's start-up pulse lifts NB before the pair has pulled w down,
* and w sits high after a fast ramp. dl and the gate of i1t hold OUTB for a
* few microseconds after NB rises, so that OUT does not pulse.
Xdl nbd VDD NB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10
Xi2s o2p PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xi2p OUT OUTB o2p VDD sky130_fd_pr__pfet_01v8 W=1 L=1
Xi2n OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
Xsw VLOAD OUTB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5
Xco OUT VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xcb VDD OUTB sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends leveldet
