det_iq: leveldet supply current at VDD 1.2 V, reached from below and from above, VLOAD open

Vdd VDD 0 pwl(0 0 1m 1.2 20m 1.2 25m 1.95 30m 1.95 35m 1.2 55m 1.2)
Vss VSS 0 0
XDUT VDD VSS OUT OUTB VLOAD leveldet

.control
set num_threads=1
tran 10u 55m 0 20u
meas tran i_below avg i(vdd) from=18m to=20m
meas tran i_above avg i(vdd) from=53m to=55m
let iq = max(-i_below, -i_above) * 1e9
echo "iq = $&iq"
.endc
.end
