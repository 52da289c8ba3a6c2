dickson6 switch study, start-up from 0 V (row 2 conditions)

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include dickson6.spice
.temp @TEMP@
.param vin=@VIN@ period=10u

* SUPPLIES AND CLOCKS
* Every source starts at 0 V, so the operating point leaves every node at 0 V.
Vin VIN 0 pwl(0 0 1u {vin})
Vph1 PH1 0 pulse(0 {vin} 0 50n 50n {period/2-50n} {period})
Vph2 PH2 0 pulse(0 {vin} {period/2} 50n 50n {period/2-50n} {period})
Vss VSS 0 0

XDUT VIN PH1 PH2 VOUT VSS dickson6
Cout VOUT 0 100p

.control
set num_threads=1
let period = 10u
let tend = @CYCLES@*period
stop when v(vout) > 1.2
tran 0.1u $&tend 0 @TMAX@

let vout_max = vecmax(v(vout))
let tstop = time[length(time)-1]
echo "vout_end = $&vout_max" > figures.txt
if vout_max > 1.2
  let cycles_cross = tstop/period
  let t_cross = tstop*1e3
  echo "crossed = 1" >> figures.txt
  echo "t_cross = $&t_cross" >> figures.txt
  echo "cycles_cross = $&cycles_cross" >> figures.txt
else
  echo "crossed = 0" >> figures.txt
end
.endc
.end
