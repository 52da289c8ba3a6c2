v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=OUTB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VLOAD dir=inout}
T {@symname} -70 -15 0 0 0.3 0.3 {}
T {@name} 10 -95 0 0 0.2 0.2 {}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {OUT} 40 -47 0 0 0.2 0.2 {}
T {OUTB} 35 -7 0 0 0.2 0.2 {}
T {VLOAD} 30 33 0 0 0.2 0.2 {}
