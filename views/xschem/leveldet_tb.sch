v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {leveldet.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -80 0 0 {name=p1 lab=VDD}
C {gnd.sym} 0 80 0 0 {name=l1 lab=GND}
C {lab_pin.sym} 100 -40 0 1 {name=p2 lab=OUT}
C {lab_pin.sym} 100 0 0 1 {name=p3 lab=OUTB}
C {lab_pin.sym} 100 40 0 1 {name=p4 lab=VLOAD}
C {vsource.sym} -300 0 0 0 {name=Vdd value="pwl(0 0 1.5 1.5 1.6 1.5 3.1 0)"}
C {lab_pin.sym} -300 -30 0 0 {name=p5 lab=VDD}
C {gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {res.sym} 300 70 0 0 {name=Rload value=12meg}
C {lab_pin.sym} 300 40 0 0 {name=p6 lab=VLOAD}
C {gnd.sym} 300 100 0 0 {name=l3 lab=GND}
