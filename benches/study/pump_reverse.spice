dickson6 switch study, forward and reverse charge through S4

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include dickson6.spice
.temp @TEMP@
.param vin=@VIN@ period=10u

* SUPPLIES AND CLOCKS
Vin VIN 0 pwl(0 0 1u {vin})
Vph1 PH1 0 pulse(0 {vin} 0 50n 50n {period/2-50n} {period})
Vph2 PH2 0 pulse(0 {vin} {period/2} 50n 50n {period/2-50n} {period})
Vss VSS 0 0

XDUT VIN PH1 PH2 VOUT VSS dickson6
Cout VOUT 0 20p

* LOAD
Vone one 0 1
Sload one enable VOUT 0 latch
Rload enable 0 1g
Bload VOUT 0 i=@ILOAD@*u(v(enable)-0.5)
.model latch sw vt=0.7 vh=0.5 ron=1k roff=1t

.control
set num_threads=1
let period = 10u
let tend = @CYCLES@*period
let tfirst = tend - 2*period
save v(vout) v(xdut.n3) v(xdut.n4) @m.xdut.xs4.xpass.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.1u $&tend 0 @TMAX@

* The model reports the magnitude of the channel current only, so its
* direction is taken from the sign of v(n3) - v(n4). The charge is taken
* over the last two cycles and given per cycle in pC.
let id = @m.xdut.xs4.xpass.msky130_fd_pr__pfet_01v8_lvt[id]
let direction = v(xdut.n3) gt v(xdut.n4)
let forward = id*direction
let reverse = id*(1 - direction)
meas tran q_forward integ forward from=$&tfirst to=$&tend
meas tran q_reverse integ reverse from=$&tfirst to=$&tend
let q_forward_pc = q_forward/2*1e12
let q_reverse_pc = q_reverse/2*1e12
echo "q_forward = $&q_forward_pc" > figures.txt
echo "q_reverse = $&q_reverse_pc" >> figures.txt
.endc
.end
