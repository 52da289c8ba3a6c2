frontend_load: storage node with dickson6 at VIN {vdd} from 0 V, leveldet and a 100 nA load behind its switch

.param vin={vdd} period=10u cycles=375 window=100 tmax=0.25u
.csparam period={period}
.csparam cycles={cycles}
.csparam window={window}
.csparam tmax={tmax}
.option gmin=1e-15

* SUPPLIES AND CLOCKS
Vin VIN 0 pwl(0 0 1u {vin})
Vph1 PH1 0 pulse(0 {vin} 0 50n 50n {period/2-50n} {period})
Vph2 PH2 0 pulse(0 {vin} {period/2} 50n 50n {period/2-50n} {period})
Vss VSS 0 0

XPUMP VIN PH1 PH2 VOUT VSS dickson6
XDET VOUT VSS OUT OUTB VLOAD leveldet
Cstore VOUT 0 20p

* LOAD
* 100 nA above 0.2 V, and below it a 2 Mohm resistor to VSS, so that a
* disconnected load rests at 0 V. With the current cut to zero below 0 V,
* VLOAD was left floating, and a falling storage node coupled it down to
* -0.09 V through the switch. A 12 Mohm load would draw 120 to 165 nA here,
* and at sf -10 C the pump then settles at 1.43 V.
Bload VLOAD 0 i=100n*min(1, v(VLOAD)/0.2)

.control
set num_threads=1

* Every node starts at 0 V with VIN, as at power-up. The run is counted in
* clock cycles: about 110 until the load first connects (1.09 ms at ss -10 C,
* the slowest point, on the layout of commit a59e591), twice the slowest
* det_step answer of that layout (0.783 ms at fs -10 C, 79 cycles) for the
* detector to answer the load's first dip, and the window: 368, rounded up to
* 375. At sf -10 C the node is still rising at the end of the window, 85 mV
* below a 600-cycle run, so there the figure is a lower bound of the settled
* node.
let tstop = cycles*period
tran 0.1u $&tstop 0 $&tmax

* SETTLED WINDOW
* The last WINDOW cycles. OUT is compared with half of the storage node, and
* a crossing in either direction counts as one transition. vout_rise is the
* mean of the window's second half less that of its first half, in mV.
let from = (cycles - window)*period
let until = tstop - 1u
meas tran vout_avg avg v(vout) from=$&from to=$&tstop
let middle = (cycles - window/2)*period
meas tran vout_first avg v(vout) from=$&from to=$&middle
meas tran vout_second avg v(vout) from=$&middle to=$&tstop
let vout_rise = (vout_second - vout_first)*1e3
echo "vout_rise = $&vout_rise"
meas tran out_end find v(out) at=$&until
let high = v(out) gt 0.5*v(vout)
let n = length(time)
let change = abs(high[1,n-1] - high[0,n-2])
let late = time[1,n-1] ge from
let toggles = mean(change*late)*(n - 1)
echo "toggles = $&toggles"

* BEFORE THE LOAD
* t_connect is the first time VLOAD passes half of the storage node by
* 50 mV, in ms, vout_peak the highest storage node before it and vout_low
* the lowest after it. The mark keeps the first picoseconds, in which every
* node is near 0 V, out of it.
let connect = v(vload) - 0.5*v(vout) - 0.05
meas tran t_load when connect=0 rise=1
let t_connect = t_load*1e3
meas tran vout_before max v(vout) from=0 to=$&t_load
let vout_peak = vout_before
meas tran vout_after min v(vout) from=$&t_load to=$&tstop
let vout_low = vout_after
echo "t_connect = $&t_connect"
echo "vout_peak = $&vout_peak"
echo "vout_low = $&vout_low"

* The row holds the storage node with the load connected, so a run that
* ends with OUT low prints no vout and fails.
if out_end > 0.5*vout_avg
  echo "vout = $&vout_avg"
else
  echo "frontend_load: the load is not connected at the end of the run"
end
.endc
.end
