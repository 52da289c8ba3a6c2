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
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VIN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PH1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PH2 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VOUT dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -35 -15 0 0 0.3 0.3 {}
T {@name} 80 -80 0 0 0.2 0.2 {}
T {VIN} -75 -47 0 0 0.2 0.2 {}
T {PH1} -75 -7 0 0 0.2 0.2 {}
T {PH2} -75 33 0 0 0.2 0.2 {}
T {VOUT} 40 -7 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
