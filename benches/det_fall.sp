det_fall: leveldet output and load switch while VDD falls through the falling trip at 10 V/s, at 1 V/s and in a step, 100 nA-class load on VLOAD

.option gmin=1e-15
.option method=gear

* SUPPLY
* Three falls, each from 1.40 V with OUT high after a step up held 3 ms
* (det_response allows 1 ms). The fast fall runs 1.40 to 0.80 V at 10 V/s.
* The slow fall comes down at 10 V/s to 1.30 V, above any falling trip that
* rows 4 and 5 allow, and runs on at 1 V/s to 0.80 V. The last fall is the
* 1 us edge of det_step. Each fall ends with 5 ms at 0.80 V. VDD is driven
* through 100 ohm, as a storage node would be through its wiring. The maximum
* time step is a parameter, so that --at step=2.5u shows the figures at half
* the step.
.param step=5u edge=1u settle=3m hold=5m
.param fast_from=3m
.param fast_to={fast_from + 60m + hold}
.param slow_from={fast_to + settle}
.param slow_knee={slow_from + 10m}
.param slow_to={slow_knee + 0.5 + hold}
.param step_from={slow_to + settle}
.param step_to={step_from + hold}
.csparam step={step}
.csparam fast_from={fast_from}
.csparam fast_to={fast_to}
.csparam slow_from={slow_from}
.csparam slow_to={slow_to}
.csparam step_from={step_from}
.csparam step_to={step_to}
Vdd SUPPLY 0 pwl(0 0.8 0.1m 0.8 {0.1m+edge} 1.4
+ {fast_from} 1.4 {fast_from+60m} 0.8 {fast_to} 0.8 {fast_to+edge} 1.4
+ {slow_from} 1.4 {slow_knee} 1.3 {slow_knee+0.5} 0.8 {slow_to} 0.8 {slow_to+edge} 1.4
+ {step_from} 1.4 {step_from+edge} 0.8 {step_to} 0.8)
Rdd SUPPLY VDD 100
Vss VSS 0 0

XDUT VDD VSS OUT OUTB VLOAD leveldet

* LOADS
* The 100 nA sink of frontend_load, a 2 Mohm resistor below 0.2 V, and the
* gates that OUT and OUTB drive.
Bload VLOAD 0 i=100n*min(1, v(VLOAD)/0.2)
Cout OUT 0 5f
Coutb OUTB 0 5f

.control
set num_threads=1
tran $&step $&step_to 0 $&step

* TRANSITIONS
* OUT and VLOAD are each compared with half of VDD at every time point, and a
* change of side is one transition. Each fall should make exactly one of
* each, so a fall counts the distance of each from one: a re-rise and fall
* again adds two, a missed fall adds one.
let high = v(out) gt 0.5*v(vdd)
let on = v(vload) gt 0.5*v(vdd)
let n = length(time)
let later = time[1,n-1]
let out_change = abs(high[1,n-1] - high[0,n-2])
let sw_change = abs(on[1,n-1] - on[0,n-2])

let in_fast = (later ge fast_from)*(later lt fast_to)
let in_slow = (later ge slow_from)*(later lt slow_to)
let in_step = (later ge step_from)*(later le step_to)
let out_fast = floor(mean(out_change*in_fast)*(n - 1) + 0.5)
let sw_fast = floor(mean(sw_change*in_fast)*(n - 1) + 0.5)
let out_slow = floor(mean(out_change*in_slow)*(n - 1) + 0.5)
let sw_slow = floor(mean(sw_change*in_slow)*(n - 1) + 0.5)
let out_step = floor(mean(out_change*in_step)*(n - 1) + 0.5)
let sw_step = floor(mean(sw_change*in_step)*(n - 1) + 0.5)
let toggles = abs(out_fast - 1) + abs(sw_fast - 1) + abs(out_slow - 1) + abs(sw_slow - 1) + abs(out_step - 1) + abs(sw_step - 1)

echo "out_fast = $&out_fast"
echo "sw_fast = $&sw_fast"
echo "out_slow = $&out_slow"
echo "sw_slow = $&sw_slow"
echo "out_step = $&out_step"
echo "sw_step = $&sw_step"
echo "toggles = $&toggles"
.endc
.end
