pump_stress: largest voltage across any dickson6 transistor, VIN {vdd}, VOUT held at 1.8 V

.param vin={vdd} period=10u vhold=1.8

* SUPPLIES AND CLOCKS
Vin VIN 0 {vin}
Vph1 PH1 0 pulse(0 {vin} 0 50n 50n {period/2-50n} {period})
Vph2 PH2 0 pulse(0 {vin} {period/2} 50n 50n {period/2-50n} {period})
Vss VSS 0 0

XDUT VIN PH1 PH2 VOUT VSS dickson6
Vhold VOUT 0 {vhold}

.control
set num_threads=1
tran 0.1u 3m 0 0.2u

* Spans are read over the last 10 cycles, after the nodes have settled.
let late = time ge 2.9m

* NODE PAIRS THAT SHARE A TRANSISTOR
* Neighbouring nodes span every pass device, and each gate node spans its
* inverter and pass device against the three nodes around its stage.
let span0 = vecmax(late * abs(v(vin) - v(xdut.n1)))
let span1 = vecmax(late * abs(v(xdut.n1) - v(xdut.n2)))
let span2 = vecmax(late * abs(v(xdut.n2) - v(xdut.n3)))
let span3 = vecmax(late * abs(v(xdut.n3) - v(xdut.n4)))
let span4 = vecmax(late * abs(v(xdut.n4) - v(xdut.n5)))
let span5 = vecmax(late * abs(v(xdut.n5) - v(xdut.n6)))
let span6 = vecmax(late * abs(v(xdut.n6) - v(vout)))
let span7 = vecmax(late * abs(v(xdut.g1) - v(vin)))
let span8 = vecmax(late * abs(v(xdut.g1) - v(xdut.n1)))
let span9 = vecmax(late * abs(v(xdut.g1) - v(xdut.n2)))
let span10 = vecmax(late * abs(v(xdut.g2) - v(xdut.n1)))
let span11 = vecmax(late * abs(v(xdut.g2) - v(xdut.n2)))
let span12 = vecmax(late * abs(v(xdut.g2) - v(xdut.n3)))
let span13 = vecmax(late * abs(v(xdut.g3) - v(xdut.n1)))
let span14 = vecmax(late * abs(v(xdut.g3) - v(xdut.n2)))
let span15 = vecmax(late * abs(v(xdut.g3) - v(xdut.n3)))
let span16 = vecmax(late * abs(v(xdut.g4) - v(xdut.n2)))
let span17 = vecmax(late * abs(v(xdut.g4) - v(xdut.n3)))
let span18 = vecmax(late * abs(v(xdut.g4) - v(xdut.n4)))
let span19 = vecmax(late * abs(v(xdut.g5) - v(xdut.n3)))
let span20 = vecmax(late * abs(v(xdut.g5) - v(xdut.n4)))
let span21 = vecmax(late * abs(v(xdut.g5) - v(xdut.n5)))
let span22 = vecmax(late * abs(v(xdut.g6) - v(xdut.n4)))
let span23 = vecmax(late * abs(v(xdut.g6) - v(xdut.n5)))
let span24 = vecmax(late * abs(v(xdut.g6) - v(xdut.n6)))
let span25 = vecmax(late * abs(v(xdut.g7) - v(xdut.n5)))
let span26 = vecmax(late * abs(v(xdut.g7) - v(xdut.n6)))
let span27 = vecmax(late * abs(v(xdut.g7) - v(vout)))
let spans = vector(28)
let spans[0] = span0
let spans[1] = span1
let spans[2] = span2
let spans[3] = span3
let spans[4] = span4
let spans[5] = span5
let spans[6] = span6
let spans[7] = span7
let spans[8] = span8
let spans[9] = span9
let spans[10] = span10
let spans[11] = span11
let spans[12] = span12
let spans[13] = span13
let spans[14] = span14
let spans[15] = span15
let spans[16] = span16
let spans[17] = span17
let spans[18] = span18
let spans[19] = span19
let spans[20] = span20
let spans[21] = span21
let spans[22] = span22
let spans[23] = span23
let spans[24] = span24
let spans[25] = span25
let spans[26] = span26
let spans[27] = span27
let span_max = vecmax(spans)
echo "span_max = $&span_max"

* FLYING CAPACITORS
let span_mim = vecmax(late * abs(v(xdut.n6) - v(ph2)))
echo "span_mim = $&span_mim"
.endc
.end
