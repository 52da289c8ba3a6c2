frontend_stress: storage node with dickson6 at VIN {vdd}, no load, leveldet and its shunt attached

.param vin={vdd} period=10u

* SUPPLIES AND CLOCKS
Vin VIN 0 pwl(0 0 1u {vin})
Vph1 PH1 0 pulse(0 {vin} 0 50n 50n {period/2-50n} {period})
Vph2 PH2 0 pulse(0 {vin} {period/2} 50n 50n {period/2-50n} {period})
Vss VSS 0 0

XPUMP VIN PH1 PH2 VOUT VSS dickson6
XDET VOUT VSS OUT OUTB VLOAD leveldet
Cstore VOUT 0 20p

.control
set num_threads=1
tran 0.1u 4m 0 0.2u
meas tran vout_max max v(vout) from=0 to=4m
meas tran vout_end avg v(vout) from=3.9m to=4m
.endc
.end
