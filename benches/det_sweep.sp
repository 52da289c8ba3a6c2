det_sweep: leveldet trips with VDD stepped 0 -> 1.95 -> 0 V, 100 nA-class load on VLOAD

* The branches carry a few pA at -10 C, where the default gmin of 1 pS would
* add a current of the same size at every node.
.option gmin=1e-15

* Gear integration, because the latch flips within one long step and the
* trapezoidal rule then rings on OUT and OUTB. At ss -10 C that ringing threw
* OUT back low 3 ms after it rose (sample 47110019, hysteresis 0 mV).
.option method=gear

* Maximum time step. It is a parameter so that a run with --at step=2.5m can
* show that the figures hold at half the step.
.param step=5m
.csparam step={step}

* VDD STAIRCASE
* 103 levels up and 102 down: 50 mV steps to 0.95 V, 5 mV steps from 0.97 to
* 1.315 V and 50 mV steps from 1.35 V. Each step ramps over the first tenth of
* its hold. The second sweep repeats the first with twice the hold, so that a
* trip that moves with the hold shows up as trip_shift.
.param hold=100m levels=103
.param pass={(2*levels - 1)*hold}
.func level(k) {k < 20 ? 0.05*k : (k < 90 ? 0.97 + 0.005*(k - 20) : 1.35 + 0.05*(k - 90))}
.func fold(k) {k < levels ? k : 2*levels - 2 - k}
.func stair(t, h) {level(fold(max(floor(t/h) - 1, 0))) + (level(fold(floor(t/h))) - level(fold(max(floor(t/h) - 1, 0))))*min(1, 10*(t/h - floor(t/h)))}
Bvdd VDD 0 V=time < pass ? stair(time, hold) : stair(time - pass, 2*hold)
Vss VSS 0 0

XDUT VDD VSS OUT OUTB VLOAD leveldet

* LOAD
* 12 Mohm draws 100 nA at 1.2 V; the 0 V source reads its current.
Rload VLOAD sense 12meg
Vsense sense 0 0

* OUT is compared with half of VDD plus 50 mV, so that the flat start at 0 V
* cannot count as a crossing.
Bhalf half 0 V=0.5*v(vdd) + 0.05

.control
set num_threads=1
* The hold and the level count above are repeated here: 100 ms and 103.
let h = 100m
let tpass = 205*h
let tstop = 3*tpass
tran $&step $&tstop 0 $&step

* FIRST SWEEP
meas tran t_rise when v(out)=v(half) rise=1
meas tran t_fall when v(out)=v(half) fall=1
meas tran trip_rise find v(vdd) at=t_rise
meas tran trip_fall find v(vdd) at=t_fall
let hyst = trip_rise - trip_fall

* LOAD BELOW THE FALLING TRIP, ON THE WAY UP
let below = trip_fall - 2.5m
meas tran t_below when v(vdd)=$&below rise=1
meas tran i_load_max max i(vsense) from=0 to=$&t_below
let i_load_off = i_load_max*1e9

* DROP ACROSS THE SWITCH
* At the end of the 1.3 V hold on the way down, hold 118.
let t_on = 119*h - 1m
meas tran vdd_on find v(vdd) at=$&t_on
meas tran vload_on find v(vload) at=$&t_on
let vdrop_on = vdd_on - vload_on

* SECOND SWEEP, TWICE THE HOLD
meas tran t_rise2 when v(out)=v(half) rise=1 from=$&tpass
meas tran t_fall2 when v(out)=v(half) fall=1 from=$&tpass
meas tran trip_rise2 find v(vdd) at=t_rise2
meas tran trip_fall2 find v(vdd) at=t_fall2
let trip_shift = max(abs(trip_rise2 - trip_rise), abs(trip_fall2 - trip_fall))*1e3

echo "hyst = $&hyst"
echo "i_load_off = $&i_load_off"
echo "vdrop_on = $&vdrop_on"
echo "trip_shift = $&trip_shift"
.endc
.end
