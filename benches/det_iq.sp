det_iq: leveldet supply current at VDD 1.2 V from below and from above, and at 1.8 V with OUT high, VLOAD open

.option gmin=1e-15

* SUPPLY
* 1.2 V from below, 1.95 V to set OUT, 1.2 V from above, then 1.8 V. The holds
* are long because the detector answers a step within about 80 ms at -10 C.
Vdd VDD 0 pwl(0 0 10m 1.2 310m 1.2 320m 1.95 620m 1.95 630m 1.2 930m 1.2 940m 1.8 1.24 1.8)
Vss VSS 0 0
XDUT VDD VSS OUT OUTB VLOAD leveldet

.control
set num_threads=1
tran 2m 1.24 0 2m
meas tran i_below avg i(vdd) from=260m to=310m
meas tran i_above avg i(vdd) from=880m to=930m
meas tran i_high avg i(vdd) from=1.19 to=1.24
meas tran out_high find v(out) at=1.239
let iq_below = -i_below*1e9
let iq_above = -i_above*1e9
let iq = max(iq_below, iq_above)
let iq_high = -i_high*1e9
echo "iq_below = $&iq_below"
echo "iq_above = $&iq_above"
echo "iq = $&iq"
* A reading with OUT low is not the row's condition, so it is not printed.
if out_high > 1.6
  echo "iq_high = $&iq_high"
end
.endc
.end
