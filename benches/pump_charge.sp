pump_charge: dickson6 charging 100 pF from 0 V to 1.2 V, VIN {vdd}

.param vin={vdd} period=10u

* SUPPLIES AND CLOCKS
Vin VIN 0 pwl(0 0 1u {vin})
Vph1 PH1 0 pulse(0 {vin} 0 50n 50n {period/2-50n} {period})
Vph2 PH2 0 pulse(0 {vin} {period/2} 50n 50n {period/2-50n} {period})
Vss VSS 0 0

XDUT VIN PH1 PH2 VOUT VSS dickson6
Cout VOUT 0 100p

.control
set num_threads=1
stop when v(vout) > 1.2
tran 0.1u 5m 0 0.2u
meas tran t_cross when v(vout)=1.2 rise=1
let t_charge = t_cross * 1e3
echo "t_charge = $&t_charge"
.endc
.end
