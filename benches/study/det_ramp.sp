det_ramp: leveldet from 0 V on one VDD ramp, with and without crossing the trip

.option gmin=1e-15
.option method=gear

* SUPPLY
* VDD rises from 0 V to LEVEL in RAMP and is held for 3 ms. 1.0 V lies below
* the least rising trip of the study and 1.4 V above the greatest.
.param level=1.4 ramp=10u step=1u
.csparam ramp={ramp}
.csparam level={level}
.csparam step={step}
Vdd VDD 0 pwl(0 0 {ramp} {level} {ramp+3m} {level})
Vss VSS 0 0

XDUT VDD VSS OUT OUTB VLOAD leveldet
Rload VLOAD 0 12meg
Bhalf half 0 V=0.5*v(vdd)

.control
set num_threads=1
let tstop = ramp + 3e-3
let tmax = step
if ramp lt 1e-3
  let tmax = ramp/20
end
save v(vdd) v(out) v(half) v(xdut.pb)
tran $&tmax $&tstop 0 $&tmax

* FIGURES
* vdd_on is VDD when OUT first passes half of VDD by 50 mV, 0 where it
* never does, and out_peak the highest OUT over that mark, in V. The mark
* keeps the first picoseconds, in which every node is near 0 V, out of it.
* pb_gap is VDD - PB at the end of the ramp less VDD - PB at the end of the
* run, in mV. PB gates every PB unit, so a reference that is running at the
* end of the ramp reads a gap near 0 or above it, and one that has not
* started reads several hundred mV below. PB is a port of every reference.
let margin = v(out) - v(half) - 0.05
meas tran margin_max max margin
let vdd_on = 0
if margin_max gt 0
  meas tran t_on when margin=0 rise=1
  meas tran vdd_cross find v(vdd) at=$&t_on
  let vdd_on = vdd_cross
end
let out_peak = margin_max
let vsg = v(vdd) - v(xdut.pb)
meas tran vsg_ramp find vsg at=$&ramp
let tlast = tstop - 10e-6
meas tran vsg_last find vsg at=$&tlast
let pb_gap = (vsg_ramp - vsg_last)*1e3
echo "vdd_on = $&vdd_on"
echo "out_peak = $&out_peak"
echo "pb_gap = $&pb_gap"
.endc
.end
