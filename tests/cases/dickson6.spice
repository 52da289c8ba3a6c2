* Six-stage DCTS Dickson pump, from the switch table of the architecture note.
* S1 and S2 are NMOS DCTS, S3 to S7 PMOS DCTS; each gate inverter runs from the
* node above its switch to the node two below, with its input on the switch's
* source side.

.subckt dickson6 VIN PH1 PH2 VOUT VSS

* FLYING CAPACITORS, FIVE UNITS EACH
xcap_a1 stage1 PH1 mim2p
xcap_a2 stage1 PH1 mim2p
xcap_a3 stage1 PH1 mim2p
xcap_a4 stage1 PH1 mim2p
xcap_a5 stage1 PH1 mim2p
xcap_b1 stage2 PH2 mim2p
xcap_b2 stage2 PH2 mim2p
xcap_b3 stage2 PH2 mim2p
xcap_b4 stage2 PH2 mim2p
xcap_b5 stage2 PH2 mim2p
xcap_c1 stage3 PH1 mim2p
xcap_c2 stage3 PH1 mim2p
xcap_c3 stage3 PH1 mim2p
xcap_c4 stage3 PH1 mim2p
xcap_c5 stage3 PH1 mim2p
xcap_d1 stage4 PH2 mim2p
xcap_d2 stage4 PH2 mim2p
xcap_d3 stage4 PH2 mim2p
xcap_d4 stage4 PH2 mim2p
xcap_d5 stage4 PH2 mim2p
xcap_e1 stage5 PH1 mim2p
xcap_e2 stage5 PH1 mim2p
xcap_e3 stage5 PH1 mim2p
xcap_e4 stage5 PH1 mim2p
xcap_e5 stage5 PH1 mim2p
xcap_f1 stage6 PH2 mim2p
xcap_f2 stage6 PH2 mim2p
xcap_f3 stage6 PH2 mim2p
xcap_f4 stage6 PH2 mim2p
xcap_f5 stage6 PH2 mim2p

* NMOS DCTS: dcts_n A B G NW VSS, clkinv IN OUT TOP BOT VSS
xsw1 VIN stage1 gate1 stage2 VSS dcts_n
xinv1 stage1 gate1 stage2 VIN VSS clkinv_wide
xsw2 stage1 stage2 gate2 stage3 VSS dcts_n
xinv2 stage2 gate2 stage3 stage1 VSS clkinv

* PMOS DCTS: dcts A B G VSS
xsw3 stage2 stage3 gate3 VSS dcts
xinv3 stage2 gate3 stage3 stage1 VSS clkinv
xsw4 stage3 stage4 gate4 VSS dcts
xinv4 stage3 gate4 stage4 stage2 VSS clkinv
xsw5 stage4 stage5 gate5 VSS dcts
xinv5 stage4 gate5 stage5 stage3 VSS clkinv
xsw6 stage5 stage6 gate6 VSS dcts
xinv6 stage5 gate6 stage6 stage4 VSS clkinv
xsw7 stage6 VOUT gate7 VSS dcts
xinv7 stage6 gate7 VOUT stage5 VSS clkinv

.ends dickson6
