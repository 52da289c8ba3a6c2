det_drain: leveldet on a 10 nF store that its own load drains once the supply is gone, OUT and switch transitions

.option gmin=1e-15
.option method=gear

* SUPPLY
* The store is charged to 1.50 V through 100 ohm, and the supply is
* disconnected at 20 ms, as a PV cell that goes dark. The 100 nA load then
* drains the store at 0.01 V/ms through the switch, and once the switch opens
* only the detector's own current drains it, so the node lingers near the
* falling trip. The run ends 120 ms after the supply goes.
.param step=5u dark=20m
.param until={dark + 120m}
.csparam step={step}
.csparam dark={dark}
.csparam until={until}
Vsup SUPPLY 0 pwl(0 0.8 0.1m 0.8 0.101m 1.5)
Vgo GO 0 pwl(0 1 {dark} 1 {dark + 1u} 0)
Sgo SUPPLY VDD GO 0 cut
.model cut sw vt=0.5 vh=0.1 ron=100 roff=1e15
Cstore VDD 0 10n
Vss VSS 0 0

XDUT VDD VSS OUT OUTB VLOAD leveldet
Bload VLOAD 0 i=100n*min(1, v(VLOAD)/0.2)
Cout OUT 0 5f
Coutb OUTB 0 5f

.control
set num_threads=1
tran $&step $&until 0 $&step

* AFTER THE SUPPLY GOES
* Transitions of OUT and VLOAD across half of VDD from the moment the supply
* goes: one of each, the switch opening with OUT falling, and none after.
* vdd_end is the store at the end of the run.
let high = v(out) gt 0.5*v(vdd)
let on = v(vload) gt 0.5*v(vdd)
let n = length(time)
let later = time[1,n-1]
let dark_part = later ge dark
let out_drain = floor(mean(abs(high[1,n-1] - high[0,n-2])*dark_part)*(n - 1) + 0.5)
let sw_drain = floor(mean(abs(on[1,n-1] - on[0,n-2])*dark_part)*(n - 1) + 0.5)
meas tran vdd_end find v(vdd) at=$&until
echo "out_drain = $&out_drain"
echo "sw_drain = $&sw_drain"
.endc
.end
