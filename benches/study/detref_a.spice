.subckt detref_a VDD VSS PB NB
* PB unit: a pfet_01v8_lvt W=1 L=20 with its source on VDD, the size of p1.
* NB unit: an nfet_01v8 W=1 L=4 with its source on VSS. The diode m1 is four
* of them in series and carries a quarter unit, so one device copies a whole
* unit.

* MIRROR
Xp1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20   $ one unit
Xp2_1 NB PB p2_1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xp2_2 p2_1 PB p2_2 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xp2_3 p2_2 PB p2_3 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xp2_4 p2_3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xp3_1 G PB p3_1 VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
Xp3_2 p3_1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20

* PAIR
Xm1_1 NB NB m1_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm1_2 m1_1 NB m1_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm1_3 m1_2 NB m1_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm1_4 m1_3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xmc PB G D2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2   $ cascode of m2
Xm2_1 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_2 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_3 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_4 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_5 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_6 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_7 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_8 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_9 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_10 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_11 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_12 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_13 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_14 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_15 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xm2_16 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4

* SELF-CASCODE RESISTOR
Xm3_1 G G m3_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm3_2 m3_1 G m3_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm3_3 m3_2 G m3_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm3_4 m3_3 G m3_4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm3_5 m3_4 G m3_5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm3_6 m3_5 G m3_6 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm3_7 m3_6 G X VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_1 X G m4_1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_2 m4_1 G m4_2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_3 m4_2 G m4_3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_4 m4_3 G m4_4 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_5 m4_4 G m4_5 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_6 m4_5 G m4_6 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_7 m4_6 G m4_7 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_8 m4_7 G m4_8 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_9 m4_8 G m4_9 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_10 m4_9 G m4_10 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_11 m4_10 G m4_11 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_12 m4_11 G m4_12 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_13 m4_12 G m4_13 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
Xm4_14 m4_13 G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20

* START-UP
* sd couples Q to VDD as the supply rises, so sb pulls PB down. sa returns Q
* to X rather than to VSS. At 85 C leakage lifts NB before the loop has
* closed, and a pull-down to VSS would end the pulse too early on a slow ramp.
Xsa Q NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
Xsb PB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
Xsd Q VDD Q Q sky130_fd_pr__pfet_01v8 W=4 L=4   $ own n-well on Q, accumulation
.ends detref_a
