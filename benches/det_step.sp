det_step: leveldet answer to VDD stepped 0.80 -> 1.40 -> 0.80 V, 100 nA-class load on VLOAD

.option gmin=1e-15
.option method=gear

* SUPPLY
* 0.80 V from the operating point, 1.40 V from 5 ms and 0.80 V again from
* 10 ms, each edge 1 us long. Each level is held five times the row's limit,
* so that a slow answer still reads as a number. The hold and the maximum
* time step are parameters, so that --at step=1u shows the figures at half
* the step.
.param hold=5m edge=1u step=2u
.csparam hold={hold}
.csparam step={step}
Vdd VDD 0 pwl(0 0.8 {hold} 0.8 {hold+edge} 1.4 {2*hold} 1.4 {2*hold+edge} 0.8 {3*hold} 0.8)
Vss VSS 0 0

XDUT VDD VSS OUT OUTB VLOAD leveldet

* LOAD
* 12 Mohm draws 117 nA at 1.40 V.
Rload VLOAD 0 12meg
Bhalf half 0 V=0.5*v(vdd)

.control
set num_threads=1
let h = hold
let tstop = 3*h
tran $&step $&tstop 0 $&step

* ANSWERS
* From each edge to VLOAD crossing half of VDD, in ms. A run in which VLOAD
* never crosses prints no response and fails the row.
meas tran t_on when v(vload)=v(half) rise=1 from=$&h
let h2 = 2*h
meas tran t_off when v(vload)=v(half) fall=1 from=$&h2
let response_on = (t_on - h)*1e3
let response_off = (t_off - h2)*1e3
let response = max(response_on, response_off)
echo "response_on = $&response_on"
echo "response_off = $&response_off"
echo "response = $&response"
.endc
.end
