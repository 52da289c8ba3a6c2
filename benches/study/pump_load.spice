dickson6 switch study, loaded output (row 1 conditions)

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include dickson6.spice
.temp @TEMP@
.param vin=@VIN@ period=10u cycles=@CYCLES@

* SUPPLIES AND CLOCKS
Vin VIN 0 pwl(0 0 1u {vin})
Vph1 PH1 0 pulse(0 {vin} 0 50n 50n {period/2-50n} {period})
Vph2 PH2 0 pulse(0 {vin} {period/2} 50n 50n {period/2-50n} {period})
Vss VSS 0 0

XDUT VIN PH1 PH2 VOUT VSS dickson6
Cout VOUT 0 20p

* LOAD
* The sink is switched on at 1.2 V and held on down to 0.2 V by the switch
* hysteresis, because an ideal 100 nA sink pulls an empty output to -0.5 V.
* The step function keeps the sink at exactly zero before that, so the
* operating point leaves every node at 0 V.
Vone one 0 1
Sload one enable VOUT 0 latch
Rload enable 0 1g
Bload VOUT 0 i=@ILOAD@*u(v(enable)-0.5)
.model latch sw vt=0.7 vh=0.5 ron=1k roff=1t

.control
set num_threads=1
let period = 10u
let tend = @CYCLES@*period
let tfirst = tend - 10*period
let tpair = tend - 8*period
let tlast = tend - 2*period
tran 0.1u $&tend 0 @TMAX@

* Some corners settle into a pattern that repeats every two cycles, so the
* slope compares the first and last pairs of cycles of the window.
* Measurement names must differ from node names, or v(vout) reads the scalar.
meas tran vout_avg avg v(vout) from=$&tfirst to=$&tend
meas tran vout_last avg v(vout) from=$&tlast to=$&tend
meas tran vout_first avg v(vout) from=$&tfirst to=$&tpair
let slope = (vout_last - vout_first)/8
echo "vout = $&vout_avg" > figures.txt
echo "vout_slope = $&slope" >> figures.txt
.endc
.end
