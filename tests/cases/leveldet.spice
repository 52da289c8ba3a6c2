* Supply level detector at the characterised setting of 1.2 V trip and 0.1 V hysteresis.
* Each finger is its own device, and a series string names its inner nodes.

.subckt leveldet VDD VSS OUT OUTB VLOAD

* BIAS
* The four lvt leakers pull pb down against the PMOS diode, and every limit
* and tail source copies pb.
xleak1 pb VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=9 L=1
xleak2 pb VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=9 L=1
xleak3 pb VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=9 L=1
xleak4 pb VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=9 L=1
xbiasdiode pb pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2

* SENSE LIMIT AND ITS BYPASS DIODES
xlimsense1 lim_s pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xlimsense2 lim_s pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xlimsense3 lim_s pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xlimsense4 lim_s pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xbypsense_hi lim_s lim_s bypsense_mid VDD sky130_fd_pr__pfet_01v8 W=1 L=1
xbypsense_lo bypsense_mid bypsense_mid VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1

* REFERENCE LIMIT AND ITS BYPASS DIODES
xlimref1 lim_r pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xlimref2 lim_r pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xlimref3 lim_r pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xlimref4 lim_r pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xbypref_hi lim_r lim_r bypref_mid VDD sky130_fd_pr__pfet_01v8 W=1 L=1
xbypref_lo bypref_mid bypref_mid VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1

* SENSE STACK
* Two VDD-gated top strings, two diode strings and the small PNP.
xstopA_hi lim_s VDD stopA VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xstopA_lo stopA VDD sense VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xstopB_hi lim_s VDD stopB VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xstopB_lo stopB VDD sense VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xsdioA_hi sense sense sdioA VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xsdioA_lo sdioA sense emit_s VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xsdioB_hi sense sense sdioB VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xsdioB_lo sdioB sense emit_s VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xqsense VSS VSS emit_s sky130_fd_pr__pnp_05v5_W0p68L0p68

* REFERENCE STACK
* VDD-gated top strings, then three levels of four lvt diode strings, 8/1
* each, over the large PNP.
xrtopA_hi lim_r VDD rtopA VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xrtopA_lo rtopA VDD ref VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xrtopB_hi lim_r VDD rtopB VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xrtopB_lo rtopB VDD ref VSS sky130_fd_pr__nfet_01v8 W=1 L=2

xlvl1A_hi ref ref lvl1A VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl1A_lo lvl1A ref ref2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl1B_hi ref ref lvl1B VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl1B_lo lvl1B ref ref2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl1C_hi ref ref lvl1C VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl1C_lo lvl1C ref ref2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl1D_hi ref ref lvl1D VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl1D_lo lvl1D ref ref2 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1

xlvl2A_hi ref2 ref2 lvl2A VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl2A_lo lvl2A ref2 ref3 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl2B_hi ref2 ref2 lvl2B VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl2B_lo lvl2B ref2 ref3 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl2C_hi ref2 ref2 lvl2C VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl2C_lo lvl2C ref2 ref3 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl2D_hi ref2 ref2 lvl2D VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl2D_lo lvl2D ref2 ref3 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1

xlvl3A_hi ref3 ref3 lvl3A VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl3A_lo lvl3A ref3 emit_r VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl3B_hi ref3 ref3 lvl3B VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl3B_lo lvl3B ref3 emit_r VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl3C_hi ref3 ref3 lvl3C VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl3C_lo lvl3C ref3 emit_r VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl3D_hi ref3 ref3 lvl3D VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xlvl3D_lo lvl3D ref3 emit_r VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1
xqref VSS VSS emit_r sky130_fd_pr__pnp_05v5_W3p40L3p40

* HYSTERESIS LEGS
* Two strings beside the reference tops, switched in by OUT.
xhystA_hi lim_r OUT hystA VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xhystA_lo hystA OUT ref VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xhystB_hi lim_r OUT hystB VSS sky130_fd_pr__nfet_01v8 W=1 L=2
xhystB_lo hystB OUT ref VSS sky130_fd_pr__nfet_01v8 W=1 L=2

* COMPARATOR PAIR
* Gates on the two stack nodes, each side two 2/16 fingers in series.
xpairA_hi da ref pairA VSS sky130_fd_pr__nfet_01v8 W=2 L=16
xpairA_lo pairA ref tail VSS sky130_fd_pr__nfet_01v8 W=2 L=16
xpairB_hi db sense pairB VSS sky130_fd_pr__nfet_01v8 W=2 L=16
xpairB_lo pairB sense tail VSS sky130_fd_pr__nfet_01v8 W=2 L=16

* TAIL
xtailsrc1 nt pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xtailsrc2 nt pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xtailsrc3 nt pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xtailsrc4 nt pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xtaildiode1 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xtaildiode2 nt nt VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xtailsink1 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xtailsink2 tail nt VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4

* LOAD MIRRORS
* da is copied to w directly, db is turned round through nc, so w compares
* the two sides.
xloadA da da VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
xcopyA w da VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
xloadB db db VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
xcopyB nc db VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4
xturn nc nc VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8
xturncopy w nc VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8

* PULL-DOWNS OF W
* A weak tail copy and an lvt leaker keep w low while the comparator starves.
xweak_hi w nt weak VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16
xweak_lo weak nt VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16
xwleak w VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4

* OUTPUT LATCH
xhold OUTB pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2
xinv1 OUTB w VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
xkeep OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20
xinv2p OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=4
xinv2n OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5
xcout OUT VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcoutb VDD OUTB sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* LOAD SWITCH
xswitch VLOAD OUTB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5

.ends leveldet
