leveldet study, lowest VDD at which the comparator resolves a forced 10 % imbalance

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include forced.spice
.temp @TEMP@

* The branches carry a few pA at -10 C, so the default gmin of 1 pS would put
* a current of the same size on every node.
.option gmin=1e-15

* VDD STAIRCASE
* 10 mV steps from 0.3 to 1.4 V, 50 mV steps elsewhere, up to 1.95 V and down
* again, each held @HOLD@ s after an edge of one time step.
Vdd VDD 0 pwl(@STAIRCASE@)
Vss VSS 0 0

* One copy with the pair driven toward OUT high, one toward OUT low. Each has
* the gate of mb tied to r1 less or plus the forced imbalance.
XH VDD VSS OUTH OUTBH VLH leveldet_high
XL VDD VSS OUTL OUTBL VLL leveldet_low
Bhalf half 0 V=0.5*v(vdd)+0.05

.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@

* HIGH COPY
* First rise on the way up, and the fall on the way down.
meas tran t_up when v(outh)=v(half) rise=1
meas tran vdd_up find v(vdd) at=t_up
meas tran t_down when v(outh)=v(half) fall=1
meas tran vdd_min find v(vdd) at=t_down

* LOW COPY
* Its largest excursion above half of VDD; a positive value is a false trip.
let excess = v(outl) - v(half)
meas tran low_excess max excess

echo "vdd_up = $&vdd_up" > figures.txt
echo "vdd_min = $&vdd_min" >> figures.txt
echo "low_excess = $&low_excess" >> figures.txt
.endc
.end
