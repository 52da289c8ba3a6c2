pump_start: dickson6 start-up from 0 V into 100 pF, VIN {vdd}, no load

.param vin={vdd} period=10u

* SUPPLIES AND CLOCKS
* Every source starts at 0 V, so the operating point leaves every node at 0 V.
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
let vout_end = v(vout)[length(v(vout)) - 1]
let t_end = time[length(time) - 1]
let crossed = vout_end gt 1.2
let t_cross_ms = t_end * 1e3
echo "crossed = $&crossed"
echo "vout_end = $&vout_end"
if crossed
  echo "t_cross_ms = $&t_cross_ms"
end
.endc
.end
