det_hold: leveldet with VDD brought down from 1.40 V and held at LEVEL, OUT and switch transitions over the hold

.option gmin=1e-15
.option method=gear

* SUPPLY
* OUT is set high by a step to 1.40 V held 3 ms, and VDD then falls at 10 V/s
* to LEVEL and stays there for HOLD. The loads are those of det_fall.
.param level=1.03 hold=50m step=5u
.param from={3m + (1.4 - level)/10}
.param until={from + hold}
.csparam step={step}
.csparam from={from}
.csparam until={until}
Vdd SUPPLY 0 pwl(0 0.8 0.1m 0.8 0.101m 1.4 3m 1.4 {from} {level} {until} {level})
Rdd SUPPLY VDD 100
Vss VSS 0 0

XDUT VDD VSS OUT OUTB VLOAD leveldet
Bload VLOAD 0 i=100n*min(1, v(VLOAD)/0.2)
Cout OUT 0 5f
Coutb OUTB 0 5f

.control
set num_threads=1
tran $&step $&until 0 $&step

* HOLD
* Transitions of OUT and VLOAD across half of VDD from the end of the fall,
* and OUT at the end, 1 for high. A held detector makes at most one of each.
let high = v(out) gt 0.5*v(vdd)
let on = v(vload) gt 0.5*v(vdd)
let n = length(time)
let later = time[1,n-1]
let held = later ge from
let out_hold = floor(mean(abs(high[1,n-1] - high[0,n-2])*held)*(n - 1) + 0.5)
let sw_hold = floor(mean(abs(on[1,n-1] - on[0,n-2])*held)*(n - 1) + 0.5)
let out_end = high[n-1]
echo "out_hold = $&out_hold"
echo "sw_hold = $&sw_hold"
echo "out_end = $&out_end"
.endc
.end
