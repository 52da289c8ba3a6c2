pump_load: dickson6 output with a 100 nA load, VIN {vdd}, 100 kHz

.param vin={vdd} period=10u cycles=800

* SUPPLIES AND CLOCKS
Vin VIN 0 pwl(0 0 1u {vin})
Vph1 PH1 0 pulse(0 {vin} 0 50n 50n {period/2-50n} {period})
Vph2 PH2 0 pulse(0 {vin} {period/2} 50n 50n {period/2-50n} {period})
Vss VSS 0 0

XDUT VIN PH1 PH2 VOUT VSS dickson6
Cout VOUT 0 20p

* LOAD
* The sink turns on once VOUT passes 1.2 V and then stays on, because an ideal
* 100 nA sink on an empty output would pull it to -0.5 V.
Vone one 0 1
Sload one enable VOUT 0 latch
Rload enable 0 1g
Bload VOUT 0 i=100n*u(v(enable)-0.5)
.model latch sw vt=0.6 vh=0.6 ron=1k roff=1t

.control
set num_threads=1
tran 0.1u 8m 0 0.2u
* The measure named vout shadows the node vout, so it comes last.
meas tran vout_first avg v(vout) from=7.9m to=7.91m
meas tran vout_last avg v(vout) from=7.99m to=8m
meas tran vout avg v(vout) from=7.9m to=8m
let vout_slope = (vout_last - vout_first)/9
echo "vout_slope = $&vout_slope"
.endc
.end
