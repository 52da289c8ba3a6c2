pump_eff: dickson6 efficiency with VOUT held at 1.8 V, VIN {vdd}, clock charge taken from VIN

.param vin={vdd} period=10u vhold=1.8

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

* DELIVERED CURRENTS
* A clock source is counted only while it delivers, because a CMOS driver
* supplied from VIN dumps returned charge to VSS and gets none of it back.
let i_vin = -i(vin)
let i_ph1 = -i(vph1) * pos(-i(vph1))
let i_ph2 = -i(vph2) * pos(-i(vph2))
let i_out = i(vhold)

* CHARGE OVER THE LAST 10 CYCLES
meas tran charge_vin integ i_vin from=2.9m to=3m
meas tran charge_ph1 integ i_ph1 from=2.9m to=3m
meas tran charge_ph2 integ i_ph2 from=2.9m to=3m
meas tran charge_out integ i_out from=2.9m to=3m

* PER CYCLE IN PC
let cycles = 10
let q_vin = 1e12 * charge_vin / cycles
let q_ph1 = 1e12 * charge_ph1 / cycles
let q_ph2 = 1e12 * charge_ph2 / cycles
let q_out = 1e12 * charge_out / cycles
echo "q_vin = $&q_vin"
echo "q_ph1 = $&q_ph1"
echo "q_ph2 = $&q_ph2"
echo "q_out = $&q_out"

* EFFICIENCY AND BOUND
let stages = 6
let vin_held = v(vin)[0]
let vout_held = v(vout)[0]
let efficiency = 100 * vout_held * q_out / (vin_held * (q_vin + q_ph1 + q_ph2))
let sc_limit = 100 * vout_held / ((stages + 1) * vin_held)
echo "efficiency = $&efficiency"
echo "sc_limit = $&sc_limit"
.endc
.end
