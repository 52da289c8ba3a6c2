* DCTS LEAF SCHEMATICS

.subckt dcts a b gate
Xpass a gate b b sky130_fd_pr__pfet_01v8_lvt w=@W_PASS_P@ l=@L_PASS_P@
.ends

.subckt dcts_n a b gate
Xpass a gate b a sky130_fd_pr__nfet_01v8_lvt w=@W_PASS_N@ l=@L_PASS_N@
Xstart a a b a sky130_fd_pr__nfet_01v8_lvt w=@W_START@ l=@L_START@
.ends

.subckt dcts_n_pass a b gate
Xpass a gate b a sky130_fd_pr__nfet_01v8_lvt w=@W_PASS_N@ l=@L_PASS_N@
.ends

.subckt clkinv top bottom in out
Xp out in top top sky130_fd_pr__pfet_01v8_lvt w=@W_INV_P@ l=@L_INV_P@
Xn out in bottom bottom sky130_fd_pr__nfet_01v8_lvt w=@W_INV_N@ l=@L_INV_N@
.ends

* PUMP

.subckt dickson6 VIN PH1 PH2 VOUT VSS
XS1 VIN n1 g1 dcts_n
XI1 n2 VIN n1 g1 clkinv
XS2 n1 n2 g2 @S2_CELL@
XI2 n3 n1 n2 g2 clkinv
XS3 n2 n3 g3 dcts
XI3 n3 n1 n2 g3 clkinv
XS4 n3 n4 g4 dcts
XI4 n4 n2 n3 g4 clkinv
XS5 n4 n5 g5 dcts
XI5 n5 n3 n4 g5 clkinv
XS6 n5 n6 g6 dcts
XI6 n6 n4 n5 g6 clkinv
XS7 n6 VOUT g7 dcts
XI7 VOUT n5 n6 g7 clkinv

* flying capacitors, ideal for the switch study only
C1 n1 PH1 10p
C2 n2 PH2 10p
C3 n3 PH1 10p
C4 n4 PH2 10p
C5 n5 PH1 10p
C6 n6 PH2 10p
.ends
