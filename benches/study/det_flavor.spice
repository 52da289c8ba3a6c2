leveldet study, threshold content of nA-class NMOS stacks

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@
.option gmin=1e-15

* FLAVOUR DIFFERENCE
* nfet_01v8 and nfet_01v8_lvt diodes at 40 pA per square.
Ilvt 0 dlvt 400p
Xlvt dlvt dlvt 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1
Invt 0 dnvt 400p
Xnvt dnvt dnvt 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1

* ONE-FLAVOUR STACK
* Two nfet_01v8_lvt diodes over an nfet_01v8_lvt held off (Vgs = 0). Every
* current comes from the same kind of device, so the VDD at which the bottom
* node reaches 0.1 V carries no threshold.
Vstack top 0 0
Xa1 top top a1 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4
Xa2 a1 a1 xa 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4
Xleak xa 0 0 0 sky130_fd_pr__nfet_01v8_lvt W=50 L=0.5

.control
set num_threads=1
op
let dv = (v(dnvt) - v(dlvt))*1e3
echo "dv = $&dv" > figures.txt
dc Vstack 0.2 1.2 0.002
meas dc stack_trip when v(xa)=0.1 rise=1
echo "stack_trip = $&stack_trip" >> figures.txt
.endc
.end
