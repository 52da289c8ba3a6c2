v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {dickson6.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -40 0 0 {name=p1 lab=VIN}
C {lab_pin.sym} -100 0 0 0 {name=p2 lab=PH1}
C {lab_pin.sym} -100 40 0 0 {name=p3 lab=PH2}
C {lab_pin.sym} 100 0 0 1 {name=p4 lab=VOUT}
C {gnd.sym} 0 80 0 0 {name=l1 lab=GND}
C {vsource.sym} -300 0 0 0 {name=Vin value=0.45}
C {lab_pin.sym} -300 -30 0 0 {name=p5 lab=VIN}
C {gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {vsource.sym} -400 0 0 0 {name=Vph1 value="pulse(0 0.45 0 50n 50n 4.95u 10u)"}
C {lab_pin.sym} -400 -30 0 0 {name=p6 lab=PH1}
C {gnd.sym} -400 30 0 0 {name=l3 lab=GND}
C {vsource.sym} -500 0 0 0 {name=Vph2 value="pulse(0 0.45 5u 50n 50n 4.95u 10u)"}
C {lab_pin.sym} -500 -30 0 0 {name=p7 lab=PH2}
C {gnd.sym} -500 30 0 0 {name=l4 lab=GND}
C {capa.sym} 300 0 0 0 {name=Cout value=20p}
C {lab_pin.sym} 300 -30 0 0 {name=p8 lab=VOUT}
C {gnd.sym} 300 30 0 0 {name=l5 lab=GND}
