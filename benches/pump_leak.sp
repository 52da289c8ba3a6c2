pump_leak: off-state leakage of one PMOS DCTS pass device, |Vds| = 2 VIN

.param vin={vdd}

* The pass device is off with its gate and well on the high side B, as in the
* pump, and the current is read at the low side A.
Vhigh B 0 {2*vin}
Vlow A 0 0
Vss VSS 0 0
XDUT A B B VSS dcts

.control
set num_threads=1
op
let ioff_pass = i(vlow)
print ioff_pass
.endc
.end
