leveldet study, storage node fed by 0.5 uA into 20 pF, transient of the shunt loop

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include leveldet.spice
.temp @TEMP@
.option gmin=1e-15

* The source ramps in 1 us so that every node starts at 0 V. At 25 mV/us the
* node needs a step of 0.2 us.
Ifeed 0 VDD pwl(0 0 1u 0.5u)
Cstore VDD 0 20p
Vss VSS 0 0
XDUT VDD VSS OUT OUTB VLOAD leveldet

.control
set num_threads=1
tran 0.2u 2m 0 0.2u
meas tran v_peak max v(vdd) from=0.1m to=2m
meas tran v_low min v(vdd) from=1m to=2m
meas tran v_end avg v(vdd) from=1.5m to=2m
echo "v_peak = $&v_peak" > figures.txt
echo "v_low = $&v_low" >> figures.txt
echo "v_end = $&v_end" >> figures.txt
.endc
.end
