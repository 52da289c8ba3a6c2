load_sink: the frontend_load sink behind an open switch, and at 1.2 V

* OPEN SWITCH
* The storage node falls 0.9 V while the switch is off, coupled to VLOAD by
* 1 fF against 10 fF to VSS, about the detector's own ratio.
Vstore VOUT 0 pwl(0 2.5 0.1m 2.5 1.4m 1.6)
Ccouple VOUT VLOAD 1f
Cground VLOAD 0 10f

* CONNECTED
Vhigh VHIGH 0 1.2

.control
set num_threads=1
tran 1u 1.5m 0 1u
meas tran vload_min min v(vload)
let i_high = -i(vhigh)
let i_high_on = i_high[length(i_high) - 1]
echo "vload_min = $&vload_min"
echo "i_high = $&i_high_on"
.endc
.end
