dickson6 switch study, off-state leakage of the switch devices

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@
.param vin=@VIN@

* Every device is held off with Vgs = 0 and |Vds| = 2 VIN, body on its source
* as in the pump, and is fed from its own source so the current reads alone.

* PASS DEVICES
Vpass_p pass_p 0 {2*vin}
Xpass_p 0 pass_p pass_p pass_p sky130_fd_pr__pfet_01v8_lvt w=@W_PASS_P@ l=@L_PASS_P@
Vpass_n pass_n 0 {2*vin}
Xpass_n pass_n 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=@W_PASS_N@ l=@L_PASS_N@

* START-UP DEVICE
* Gate and drain sit on the low side when the stage above is boosted.
Vstart start 0 {2*vin}
Xstart 0 0 start 0 sky130_fd_pr__nfet_01v8_lvt w=@W_START@ l=@L_START@

* INVERTER DEVICES
Vinv_p inv_p 0 {2*vin}
Xinv_p 0 inv_p inv_p inv_p sky130_fd_pr__pfet_01v8_lvt w=@W_INV_P@ l=@L_INV_P@
Vinv_n inv_n 0 {2*vin}
Xinv_n inv_n 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=@W_INV_N@ l=@L_INV_N@

.control
set num_threads=1
op
let ioff_pass_p = -i(vpass_p)*1e9
let ioff_pass_n = -i(vpass_n)*1e9
let ioff_start = -i(vstart)*1e9
let ioff_inv_p = -i(vinv_p)*1e9
let ioff_inv_n = -i(vinv_n)*1e9
echo "ioff_pass_p = $&ioff_pass_p" > figures.txt
echo "ioff_pass_n = $&ioff_pass_n" >> figures.txt
echo "ioff_start = $&ioff_start" >> figures.txt
echo "ioff_inv_p = $&ioff_inv_p" >> figures.txt
echo "ioff_inv_n = $&ioff_inv_n" >> figures.txt
.endc
.end
