det_sweep: leveldet trips with VDD stepped 0 -> 1.95 -> 0 V, 100 nA-class load on VLOAD

* VDD STAIRCASE
* 390 steps of 5 mV up and 390 down. Each step ramps in its first tenth and is
* then held, so that OUT settles at every level in both directions. The second
* sweep repeats the first with twice the hold, to show the trips are static.
.param dv=5m nsteps=390 hold=200u
.param tsweep={2*nsteps*hold}
.func level(t, h) {dv*min(floor(t/h) + min(1, (t/h - floor(t/h))*10), 2*nsteps - floor(t/h) - min(1, (t/h - floor(t/h))*10))}
Bvdd VDD 0 V={time < tsweep ? level(time, hold) : level(time - tsweep, 2*hold)}
Vss VSS 0 0

XDUT VDD VSS OUT OUTB VLOAD leveldet

* LOAD
* 12 Mohm draws 100 nA at 1.2 V; the 0 V source reads its current.
Rload VLOAD sense 12meg
Vsense sense 0 0
Bhalf half 0 V=0.5*v(vdd)

.control
set num_threads=1
tran 2u 468m 0 10u

* FIRST SWEEP, HOLD 200 US
meas tran t_rise when v(out)=v(half) rise=1
meas tran t_fall when v(out)=v(half) fall=1
meas tran trip_rise find v(vdd) at=t_rise
meas tran trip_fall find v(vdd) at=t_fall
let t_below = t_rise - 400u
meas tran i_load_max max i(vsense) from=0 to=$&t_below
meas tran t_on when v(vdd)=1.3 rise=1
meas tran vload_on find v(vload) at=t_on

* SECOND SWEEP, HOLD 400 US
meas tran t_rise2 when v(out)=v(half) rise=2
meas tran t_fall2 when v(out)=v(half) fall=2
meas tran trip_rise2 find v(vdd) at=t_rise2
meas tran trip_fall2 find v(vdd) at=t_fall2

let hyst = trip_rise - trip_fall
let i_load_off = i_load_max * 1e9
let vdrop_on = (1.3 - vload_on) * 1e3
let trip_shift = max(abs(trip_rise2 - trip_rise), abs(trip_fall2 - trip_fall)) * 1e3
echo "hyst = $&hyst"
echo "i_load_off = $&i_load_off"
echo "vdrop_on = $&vdrop_on"
echo "trip_shift = $&trip_shift"
.endc
.end
