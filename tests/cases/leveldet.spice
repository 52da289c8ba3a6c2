* Supply level detector of the fourth study, 1.2 V trip and 0.1 V hysteresis, with its bias reference flat.
* Each finger is its own device, and a series string names its inner nodes.

.subckt leveldet VDD VSS OUT OUTB VLOAD

* LIMITERS
xlims1 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xlims2 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xlims3 ts PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xlimr1 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xlimr2 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xlimr3 tr PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20

* SENSE STACK
xstop ts VDD s1 VSS sky130_fd_pr__nfet_01v8 W=5 L=4
xsdio s1 s1 emit_s VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.5
xqsense VSS VSS emit_s sky130_fd_pr__pnp_05v5_W0p68L0p68
xcsense s1 VSS sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2

* HYSTERESIS
* xhsw sits in its own n-well, tied to emit_s.
xhsw emit_h OUTB emit_s emit_s sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
xqhyst1 VSS VSS emit_h sky130_fd_pr__pnp_05v5_W0p68L0p68
xqhyst2 VSS VSS emit_h sky130_fd_pr__pnp_05v5_W0p68L0p68
xqhyst3 VSS VSS emit_h sky130_fd_pr__pnp_05v5_W0p68L0p68

* REFERENCE STACK
xrtop tr VDD r1 VSS sky130_fd_pr__nfet_01v8 W=5 L=4
xrdio1 r1 r1 r2 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
xrdio2 r2 r2 r3 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
xrdio3 r3 r3 emit_r VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5
xqref VSS VSS emit_r sky130_fd_pr__pnp_05v5_W3p40L3p40

* PULL-DOWNS
xpbr PBR PBR VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1
xnbr_hi PBR NB nbr_mid VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xnbr_lo nbr_mid NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xpdr VSS PBR r1 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5
xpds VSS PBR s1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4

* COMPARATOR
xma da r1 tail VSS sky130_fd_pr__nfet_01v8 W=4 L=4
xmb db s1 tail VSS sky130_fd_pr__nfet_01v8 W=4 L=4
xtail1 tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xtail2 tail NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xpa_hi da da pa_mid VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
xpa_lo pa_mid da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
xpw_hi w da pw_mid VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
xpw_lo pw_mid da VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
xpb_hi db db pb_mid VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
xpb_lo pb_mid db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
xpc_hi nc db pc_mid VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
xpc_lo pc_mid db VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16
xnc nc nc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xnw w nc VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4

* FAIL-SAFE
xne_hi w NB ne_mid VSS sky130_fd_pr__nfet_01v8 W=1 L=16
xne_lo ne_mid NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16
xsk w VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4

* OUTPUT
xhd OUTB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xi1n OUTB w o1n VSS sky130_fd_pr__nfet_01v8 W=1 L=1
xi1t o1n nbd VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4
xdelay nbd VDD NB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=10
xi2s1 o2p PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xi2s2 o2p PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xi2s3 o2p PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xi2p OUT OUTB o2p VDD sky130_fd_pr__pfet_01v8 W=1 L=1
xi2n OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1
xcout OUT VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcboot VDD OUTB sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* LOAD SWITCH
xgp sg OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4
xgn sg OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
xsw1 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw2 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw3 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw4 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw5 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw6 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw7 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw8 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw9 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw10 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw11 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw12 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw13 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw14 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw15 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw16 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw17 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw18 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw19 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
xsw20 VLOAD sg VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25

* BIAS REFERENCE, PB MIRROR
xp1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xp2a NB PB p2a VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xp2b p2a PB p2b VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xp2c p2b PB p2c VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xp2d p2c PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xp3a G PB p3a VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20
xp3b p3a PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=20

* BIAS REFERENCE, NB PAIR
xm1a NB NB m1a VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm1b m1a NB m1b VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm1c m1b NB m1c VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm1d m1c NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xmc PB G D2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2
xm2u1 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u2 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u3 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u4 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u5 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u6 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u7 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u8 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u9 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u10 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u11 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u12 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u13 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u14 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u15 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xm2u16 D2 NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4

* BIAS REFERENCE, SELF-CASCODE RESISTOR
xm3a G G m3a VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm3b m3a G m3b VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm3c m3b G m3c VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm3d m3c G m3d VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm3e m3d G m3e VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm3f m3e G m3f VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm3g m3f G X VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4a X G m4a VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4b m4a G m4b VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4c m4b G m4c VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4d m4c G m4d VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4e m4d G m4e VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4f m4e G m4f VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4g m4f G m4g VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4h m4g G m4h VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4i m4h G m4i VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4j m4i G m4j VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4k m4j G m4k VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4l m4k G m4l VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4m m4l G m4m VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20
xm4n m4m G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20

* BIAS REFERENCE, START-UP
* xsd sits in its own n-well, tied to Q.
xsa Q NB X VSS sky130_fd_pr__nfet_01v8 W=1 L=4
xsb PB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4
xsd Q VDD Q Q sky130_fd_pr__pfet_01v8 W=4 L=4
.ends leveldet
