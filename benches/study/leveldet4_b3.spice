* Fourth study, attempt b3: b2 with the switch gate SG driven from OUT by gp (pfet_01v8 0.42/4) and gn (nfet_01v8 0.42/4), and the switch twenty pfet_01v8 2/0.25
.subckt leveldet_pair DA GA SA DB GB SB B
XA1 DA GA SA B sky130_fd_pr__nfet_01v8 W=4 L=4
XB1 DB GB SB B sky130_fd_pr__nfet_01v8 W=4 L=4
.ends leveldet_pair

.subckt leveldet VDD VSS OUT OUTB VLOAD
Xpair da r1 tail db s1 tail VSS leveldet_pair
Xls1 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xls2 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xls3 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xlr1 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xlr2 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xlr3 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xst ts VDD s1 VSS sky130_fd_pr__nfet_01v8 W=5 L=4
Xsd s1 s1 es VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.5
Xhs eh OUTB es es sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
Xrt tr VDD r1 VSS sky130_fd_pr__nfet_01v8 W=5 L=4
Xrd1 r1 r1 r2 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
Xrd2 r2 r2 r3 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
Xrd3 r3 r3 er VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
Xpbr PBR PBR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1
Xnbr1 PBR NB nbr_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xnbr2 nbr_1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xpdr VSS PBR r1 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5
Xpds VSS PBR s1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4
Xmt1 tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xmt2 tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xpa1 da da pa_1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpa2 pa_1 da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpw1 w da pw_1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpw2 pw_1 da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpb1 db db pb_1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpb2 pb_1 db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpc1 nc db pc_1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xpc2 pc_1 db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
Xnc nc nc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xnw w nc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xne1 w NB ne_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=16
Xne2 ne_1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
Xsk w VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4
Xhd OUTB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xi1n OUTB w o1n VSS sky130_fd_pr__nfet_01v8 W=1 L=1
Xi1t o1n nbd VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4
Xdl nbd VDD NB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10
Xi2s o2p PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xi2p OUT OUTB o2p VDD sky130_fd_pr__pfet_01v8 W=1 L=1
Xi2n OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
Xsw1 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw2 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw3 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw4 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw5 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw6 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw7 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw8 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw9 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw10 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw11 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw12 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw13 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw14 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw15 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw16 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw17 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw18 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw19 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xsw20 VLOAD SG VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
Xgp SG OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4
Xgn SG OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
Xref_p1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xref_p2_1 NB PB ref_p2_1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xref_p2_2 ref_p2_1 PB ref_p2_2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xref_p2_3 ref_p2_2 PB ref_p2_3 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xref_p2_4 ref_p2_3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xref_p3_1 G PB ref_p3_1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xref_p3_2 ref_p3_1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xref_m1_1 NB NB ref_m1_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m1_2 ref_m1_1 NB ref_m1_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m1_3 ref_m1_2 NB ref_m1_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m1_4 ref_m1_3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_mc PB G D2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
Xref_m2_1 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_2 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_3 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_4 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_5 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_6 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_7 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_8 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_9 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_10 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_11 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_12 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_13 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_14 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_15 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m2_16 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_m3_1 G G ref_m3_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m3_2 ref_m3_1 G ref_m3_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m3_3 ref_m3_2 G ref_m3_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m3_4 ref_m3_3 G ref_m3_4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m3_5 ref_m3_4 G ref_m3_5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m3_6 ref_m3_5 G ref_m3_6 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m3_7 ref_m3_6 G X VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_1 X G ref_m4_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_2 ref_m4_1 G ref_m4_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_3 ref_m4_2 G ref_m4_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_4 ref_m4_3 G ref_m4_4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_5 ref_m4_4 G ref_m4_5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_6 ref_m4_5 G ref_m4_6 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_7 ref_m4_6 G ref_m4_7 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_8 ref_m4_7 G ref_m4_8 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_9 ref_m4_8 G ref_m4_9 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_10 ref_m4_9 G ref_m4_10 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_11 ref_m4_10 G ref_m4_11 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_12 ref_m4_11 G ref_m4_12 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_13 ref_m4_12 G ref_m4_13 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_m4_14 ref_m4_13 G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xref_sa Q NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xref_sb PB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
Xref_sd Q VDD Q Q sky130_fd_pr__pfet_01v8 W=4 L=4
Xqs VSS VSS es sky130_fd_pr__pnp_05v5_W0p68L0p68
Xqh1 VSS VSS eh sky130_fd_pr__pnp_05v5_W0p68L0p68
Xqh2 VSS VSS eh sky130_fd_pr__pnp_05v5_W0p68L0p68
Xqh3 VSS VSS eh sky130_fd_pr__pnp_05v5_W0p68L0p68
Xqr VSS VSS er sky130_fd_pr__pnp_05v5_W3p40L3p40
Xcs s1 VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
Xco OUT VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xcb VDD OUTB sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends leveldet
