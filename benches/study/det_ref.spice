detector bias reference study, unit currents and supply current from 1.95 V down

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include @CANDIDATE@.spice
.temp @TEMP@

* The reference carries about 1 nA, so the default gmin of 1 pS would add a
* current of the same size at every node.
.option gmin=1e-15

* Mismatch draws follow this seed. A seed set with rndseed in .spiceinit
* left two runs of one deck with different draws in this ngspice.
.option seed=@SEED@

Vdd VDD 0 1.95
Vss VSS 0 0
Xref VDD VSS PB NB @CANDIDATE@

* UNIT COPIES
* One device of each unit size, its drain held at half of VDD.
Ehalf half 0 VDD 0 0.5
Xpu pud PB VDD VDD @PB_UNIT@
Vpu pud half 0
Xnu nud NB VSS VSS @NB_UNIT@
Vnu half nud 0

* The sweep starts in the running state. A plain operating point may land on
* the state without current, which the start-up cannot leave in a DC run.
.nodeset @NODESET@

.control
set num_threads=1
save all @STARTUP_SAVE@
dc Vdd 1.95 0.2 -0.005
let unit = i(Vpu)*1e9
let sink = i(Vnu)*1e9
let supply = -i(Vdd)*1e9 - unit
let startup = (@STARTUP_SUM@)*1e9
meas dc i_unit_12 find unit at=1.2
meas dc i_unit_18 find unit at=1.8
meas dc i_unit_14 find unit at=1.4
meas dc i_unit_08 find unit at=0.8
meas dc i_sink_12 find sink at=1.2
meas dc i_supply_12 find supply at=1.2
meas dc i_supply_18 find supply at=1.8
meas dc i_startup_12 find startup at=1.2
meas dc i_startup_18 find startup at=1.8

* Lowest VDD above which the unit current stays at least half of its 1.2 V
* value, the first fall through one half on the way down.
let ratio = unit/i_unit_12
meas dc vdd_run when ratio=0.5 fall=1

echo "i_unit_12 = $&i_unit_12" > figures.txt
echo "i_unit_18 = $&i_unit_18" >> figures.txt
echo "i_unit_14 = $&i_unit_14" >> figures.txt
echo "i_unit_08 = $&i_unit_08" >> figures.txt
echo "i_sink_12 = $&i_sink_12" >> figures.txt
echo "i_supply_12 = $&i_supply_12" >> figures.txt
echo "i_supply_18 = $&i_supply_18" >> figures.txt
echo "i_startup_12 = $&i_startup_12" >> figures.txt
echo "i_startup_18 = $&i_startup_18" >> figures.txt
echo "vdd_run = $&vdd_run" >> figures.txt
.endc
.end
