pump_sizing: dickson6 unloaded output and output resistance, VIN {vdd}, 100 kHz

.param vin={vdd} period=10u

* SUPPLIES AND CLOCKS
Vin VIN 0 pwl(0 0 1u {vin})
Vph1 PH1 0 pulse(0 {vin} 0 50n 50n {period/2-50n} {period})
Vph2 PH2 0 pulse(0 {vin} {period/2} 50n 50n {period/2-50n} {period})
Vss VSS 0 0

XDUT VIN PH1 PH2 VOUT VSS dickson6
Cout VOUT 0 20p

* LOAD STEPS
* No load for 400 cycles, then 50 nA for 200 cycles, then 150 nA for 200.
Iload VOUT 0 pwl(0 0 4m 0 4.001m 50n 6m 50n 6.001m 150n)

.control
set num_threads=1
tran 0.1u 8m 0 0.2u
meas tran vout_unloaded avg v(vout) from=3.9m to=4m
meas tran vout_50n avg v(vout) from=5.9m to=6m
meas tran vout_150n avg v(vout) from=7.9m to=8m
.endc
.end
