leveldet study, supply current at VDD 1.2 V from below and from above, VLOAD open

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include leveldet.spice
.temp @TEMP@
.option gmin=1e-15

* SUPPLY
* 0 -> 1.2 V, hold, up to 1.95 V, hold, back to 1.2 V, hold. Each hold is
* @HOLD@ s and the current is averaged over its last fifth.
.param hold=@HOLD@ ramp=@RAMP@
Vdd VDD 0 pwl(0 0 {ramp} 1.2 {ramp+hold} 1.2 {2*ramp+hold} 1.95 {2*ramp+2*hold} 1.95
+ {3*ramp+2*hold} 1.2 {3*ramp+3*hold} 1.2)
Vss VSS 0 0
XDUT VDD VSS OUT OUTB VLOAD leveldet

.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
meas tran i_below avg i(vdd) from=@T_BELOW_FROM@ to=@T_BELOW_TO@
meas tran i_above avg i(vdd) from=@T_ABOVE_FROM@ to=@T_ABOVE_TO@
meas tran out_below find v(out) at=@T_BELOW_TO@
meas tran out_above find v(out) at=@T_ABOVE_TO@
let iq_below = -i_below*1e9
let iq_above = -i_above*1e9
let iq = max(iq_below, iq_above)
echo "iq = $&iq" > figures.txt
echo "iq_below = $&iq_below" >> figures.txt
echo "iq_above = $&iq_above" >> figures.txt
echo "out_below = $&out_below" >> figures.txt
echo "out_above = $&out_above" >> figures.txt
.endc
.end
