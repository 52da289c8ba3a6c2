leveldet study, trips with VDD stepped 0 -> 1.95 -> 0 V and a 100 nA load on VLOAD

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include leveldet.spice
.temp @TEMP@

* The branches carry a few pA at -10 C, so the default gmin of 1 pS would put
* a current of the same size on every node.
.option gmin=1e-15

* VDD STAIRCASE
* Steps of 50 mV away from the trips and 5 mV from 0.85 to 1.55 V, each held
* for @HOLD@ s after an edge of one time step.
Vdd VDD 0 pwl(@STAIRCASE@)
Vss VSS 0 0
XDUT VDD VSS OUT OUTB VLOAD leveldet

* LOAD
* 12 Mohm draws 100 nA at 1.2 V; the 0 V source reads its current.
Rload VLOAD sense 12meg
Vsense sense 0 0

* OUT is compared with half of VDD less 50 mV, so that the flat start at 0 V
* cannot count as a crossing.
Bhalf half 0 V=0.5*v(vdd)+0.05

.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@

* TRIPS
meas tran t_rise when v(out)=v(half) rise=1
meas tran t_fall when v(out)=v(half) fall=1
meas tran trip_rise find v(vdd) at=t_rise
meas tran trip_fall find v(vdd) at=t_fall
let hyst = trip_rise - trip_fall

* LOAD BELOW THE FALLING TRIP
let below = trip_fall - 2.5m
meas tran t_below when v(vdd)=$&below rise=1
meas tran i_load_max max i(vsense) from=0 to=$&t_below
let i_load_off = i_load_max*1e9

* The detector's own draw over the same stretch shows a shunt that conducts
* before the pump has charged the node.
let i_own = -i(vdd) - i(vsense)
meas tran i_own_max max i_own from=0 to=$&t_below
let i_supply_off = i_own_max*1e9

* DROP ACROSS THE SWITCH
* Read at the end of the 1.3 V step on the way down, where OUT is high.
meas tran vdd_on find v(vdd) at=@T_ON@
meas tran vload_on find v(vload) at=@T_ON@
let vdrop_on = (vdd_on - vload_on)*1e3

echo "trip_rise = $&trip_rise" > figures.txt
echo "trip_fall = $&trip_fall" >> figures.txt
echo "hyst = $&hyst" >> figures.txt
echo "i_load_off = $&i_load_off" >> figures.txt
echo "i_supply_off = $&i_supply_off" >> figures.txt
echo "vdrop_on = $&vdrop_on" >> figures.txt
.endc
.end
