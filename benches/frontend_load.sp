frontend_load: storage node with dickson6 at VIN {vdd}, leveldet and a 100 nA load behind its switch

.param vin={vdd} period=10u
.option gmin=1e-15

* SUPPLIES AND CLOCKS
Vin VIN 0 pwl(0 0 1u {vin})
Vph1 PH1 0 pulse(0 {vin} 0 50n 50n {period/2-50n} {period})
Vph2 PH2 0 pulse(0 {vin} {period/2} 50n 50n {period/2-50n} {period})
Vss VSS 0 0

XPUMP VIN PH1 PH2 VOUT VSS dickson6
XDET VOUT VSS OUT OUTB VLOAD leveldet
Cstore VOUT 0 20p

* START
* The storage node starts at 1.9 V, above the rising trip at every corner, and
* the operating point sets the detector from it. From 0 V the detector takes
* 20 to 73 ms at -10 C to connect the load, far beyond the cycle cap.
.ic v(VOUT)=1.9

* LOAD
* 100 nA above 0.2 V, and below it a 2 Mohm resistor to VSS, so that a
* disconnected load rests at 0 V. With the current cut to zero below 0 V,
* VLOAD was left floating, and a falling storage node coupled it down to
* -0.09 V through the switch. A 12 Mohm load would draw 120 to 165 nA here,
* and at sf -10 C the pump then settles at 1.43 V.
Bload VLOAD 0 i=100n*min(1, v(VLOAD)/0.2)

.control
set num_threads=1
tran 0.1u 3m 0 0.25u

* SETTLED WINDOW
* The last 100 cycles, from 2 ms. At sf -10 C, the slowest point, a 6 ms run
* moves vout by less than 1 mV. OUT is compared with half of the storage
* node, and a crossing in either direction counts as one transition.
meas tran vout_avg avg v(vout) from=2.9m to=3m
meas tran out_end find v(out) at=2.999m
let high = v(out) gt 0.5*v(vout)
let n = length(time)
let change = abs(high[1,n-1] - high[0,n-2])
let late = time[1,n-1] ge 2m
let toggles = mean(change*late)*(n - 1)
echo "toggles = $&toggles"

* The row holds the storage node with the load connected, so a run that
* ends with OUT low prints no vout and fails.
if out_end > 0.5*vout_avg
  echo "vout = $&vout_avg"
else
  echo "frontend_load: the load is not connected at the end of the run"
end
.endc
.end
