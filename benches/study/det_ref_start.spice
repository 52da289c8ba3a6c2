detector bias reference study, start-up on a supply ramp

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include @CANDIDATE@.spice
.temp @TEMP@
.option gmin=1e-15

* Mismatch draws follow this seed. A seed set with rndseed in .spiceinit
* left two runs of one deck with different draws in this ngspice.
.option seed=@SEED@

* Gear integration, because the trapezoidal rule leaves a ringing capacitor
* current of the size of the branch currents for milliseconds after a fast
* edge (0.2 nA of 1.0 nA in the unit copy at tt 27 C).
.option method=gear

* SUPPLY
Vdd VDD 0 pwl(@SUPPLY@)
Vss VSS 0 0
Xref VDD VSS PB NB @CANDIDATE@

* UNIT COPY
Ehalf half 0 VDD 0 0.5
Xpu pud PB VDD VDD @PB_UNIT@
Vpu pud half 0

.control
set num_threads=1

* Every node starts at 0 V, as at power-up.
tran @TSTEP@ @TSTOP@ 0 @TSTEP@ uic
let unit = i(Vpu)*1e9
meas tran i_mark find unit at=@T_MARK@
meas tran i_check find unit at=@T_CHECK@
meas tran i_stop find unit at=@TSTOP@

* Last time at which the unit current lies more than 10 % from its final value.
let outside = (abs(unit/i_stop - 1) gt 0.1)*time
let t_out = vecmax(outside)

echo "i_mark = $&i_mark" > figures.txt
echo "i_check = $&i_check" >> figures.txt
echo "i_stop = $&i_stop" >> figures.txt
echo "t_out = $&t_out" >> figures.txt
.endc
.end
