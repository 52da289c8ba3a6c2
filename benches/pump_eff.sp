pump_eff: dickson6 efficiency with VOUT held at 1.8 V, VIN {vdd}, clock power counted

.param vin={vdd} period=10u vhold=1.8 stages=6

* SUPPLIES AND CLOCKS
Vin VIN 0 {vin}
Vph1 PH1 0 pulse(0 {vin} 0 50n 50n {period/2-50n} {period})
Vph2 PH2 0 pulse(0 {vin} {period/2} 50n 50n {period/2-50n} {period})
Vss VSS 0 0

XDUT VIN PH1 PH2 VOUT VSS dickson6
Vhold VOUT 0 {vhold}

.control
set num_threads=1
tran 0.1u 3m 0 0.2u
let p_in = -v(vin)*i(vin) - v(ph1)*i(vph1) - v(ph2)*i(vph2)
let p_out = v(vout)*i(vhold)
meas tran pin avg p_in from=2.9m to=3m
meas tran pout avg p_out from=2.9m to=3m
let efficiency = 100 * pout / pin
let vin_now = v(vin)[0]
let sc_limit = 100 * 1.8 / (7 * vin_now)
echo "efficiency = $&efficiency"
echo "sc_limit = $&sc_limit"
.endc
.end
