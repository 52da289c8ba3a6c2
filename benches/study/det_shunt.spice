leveldet study, shunt current at VDD 1.80 V and clamp at 0.5 uA

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include leveldet.spice
.temp @TEMP@
.option gmin=1e-15

* SHUNT CURRENT
* The shunt device has no pin, so its current is taken as the rise in supply
* current from 1.60 V, where the shunt is off and OUT is high, to 1.80 V. The
* detector's own rise over those 200 mV is counted with it.
Vdd VDD 0 1.6
Vss VSS 0 0
XDUT VDD VSS OUT OUTB VLOAD leveldet

* CLAMP
* A second copy is fed by 0.5 uA, what the pump gives at VIN 0.70 V without
* load. Both operating points are static; the clamp loop is not judged here.
Ifeed 0 VDD2 0.5u
XCLAMP VDD2 VSS OUT2 OUTB2 VLOAD2 leveldet
.nodeset v(VDD2)=1.85

.control
set num_threads=1
dc Vdd 1.6 1.8 0.2
let i_160 = -i(vdd)[0]
let i_180 = -i(vdd)[1]
let i_shunt = (i_180 - i_160)*1e9
let i_total = i_180*1e9
let v_clamp = v(vdd2)[1]
echo "i_shunt = $&i_shunt" > figures.txt
echo "i_total = $&i_total" >> figures.txt
echo "v_clamp = $&v_clamp" >> figures.txt
.endc
.end
