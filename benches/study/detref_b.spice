.subckt detref_b VDD VSS PB NB
* NB unit: an nfet_01v8 W=1 L=8 with its source on VSS, the size of n1.
* PB unit: a pfet_01v8_lvt W=0.42 L=10 with its source on VDD. The diode m1
* is four of them in series and carries a quarter unit, so one device copies
* a whole unit.

* MIRROR
Xn1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8   $ one unit
Xn2_1 PB NB n2_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=8
Xn2_2 n2_1 NB n2_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=8
Xn2_3 n2_2 NB n2_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=8
Xn2_4 n2_3 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8
Xn3_1 G NB n3_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=8
Xn3_2 n3_1 NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8

* PAIR
Xm1_1 PB PB m1_1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm1_2 m1_1 PB m1_2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm1_3 m1_2 PB m1_3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm1_4 m1_3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xmc NB G D2 VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2   $ cascode of m2
Xm2_1 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_2 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_3 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_4 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_5 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_6 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_7 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_8 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_9 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_10 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_11 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_12 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_13 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_14 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_15 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10
Xm2_16 D2 PB X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=10

* SELF-CASCODE RESISTOR
Xm3_1 G G m3_1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
Xm3_2 m3_1 G m3_2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
Xm3_3 m3_2 G m3_3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
Xm3_4 m3_3 G m3_4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
Xm3_5 m3_4 G X VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
Xm4_1 X G m4_1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
Xm4_2 m4_1 G m4_2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
Xm4_3 m4_2 G m4_3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
Xm4_4 m4_3 G m4_4 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
Xm4_5 m4_4 G m4_5 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
Xm4_6 m4_5 G m4_6 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20
Xm4_7 m4_6 G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20

* START-UP
* sd couples Q to VDD as the supply rises. sb pulls PB down and sc pulls G
* down, because m4 and mc stay off while G is high and the loop cannot close
* from PB alone.
Xsa Q NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8
Xsb PB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
Xsc G Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
Xsd Q VDD Q Q sky130_fd_pr__pfet_01v8 W=4 L=4   $ own n-well on Q, accumulation
.ends detref_b
