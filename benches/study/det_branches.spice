leveldet study, supply current of each branch at VDD 1.2 V from below and at 1.8 V with OUT high

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include leveldet.spice
.temp @TEMP@
.option gmin=1e-15

* SUPPLY
* 1.2 V from below, 1.95 V to set OUT, then 1.8 V; each level held 50 ms.
Vdd VDD 0 pwl(0 0 5m 1.2 55m 1.2 60m 1.95 110m 1.95 115m 1.8 165m 1.8)
Vss VSS 0 0
XDUT VDD VSS OUT OUTB VLOAD leveldet

.save i(vdd) v(out)
@SAVES@

.control
set num_threads=1
tran 0.5m 165m 0 0.5m
meas tran supply_12 avg i(vdd) from=45m to=55m
meas tran supply_18 avg i(vdd) from=155m to=165m
meas tran out_12 find v(out) at=54m
meas tran out_18 find v(out) at=164m
@MEASURES@
echo "supply_12 = $&supply_12" > figures.txt
echo "supply_18 = $&supply_18" >> figures.txt
echo "out_12 = $&out_12" >> figures.txt
echo "out_18 = $&out_18" >> figures.txt
@ECHOES@
.endc
.end
