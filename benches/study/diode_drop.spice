diode-connected NMOS drop at a few nA, for the detector's trip budget

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.param ib=4n

* ONE DIODE OF EACH THRESHOLD
I1 0 d1 {ib}
X1 d1 d1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4
I2 0 d2 {ib}
X2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4

.control
set num_threads=1
foreach t -10 27 85
  set temp=$t
  op
  print v(d1) v(d2)
end
.endc
.end
