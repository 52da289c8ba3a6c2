det_shunt: leveldet over-voltage shunt, current at VDD 1.80 V and clamp at 0.5 uA

* The shunt current is the rise in supply current from 1.60 V, where the shunt
* is off and the detector is on, to 1.80 V.
Vdd VDD 0 pwl(0 0 1m 1.6 10m 1.6 11m 1.8 20m 1.8)
Vss VSS 0 0
XDUT VDD VSS OUT OUTB VLOAD leveldet

* CLAMP
* A second copy fed by 0.5 uA, what the pump gives at VIN 0.70 V without load.
Ifeed 0 VDD2 pwl(0 0 1m 0.5u)
Cstore VDD2 0 20p
XCLAMP VDD2 VSS OUT2 OUTB2 VLOAD2 leveldet

.control
set num_threads=1
tran 10u 20m 0 20u
meas tran i_160 avg i(vdd) from=8m to=10m
meas tran i_180 avg i(vdd) from=18m to=20m
meas tran v_clamp avg v(vdd2) from=18m to=20m
let i_shunt = (i_160 - i_180) * 1e9
echo "i_shunt = $&i_shunt"
.endc
.end
