* aglet_plat_1: pulsed latch with its own pulse generator, rising edge. W and L in um.
.SUBCKT aglet_plat_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O

* DELAY CHAIN
* tap0 inverts CLK, and each stage after it is one inverter pair, so removing a stage keeps the polarity.
Xp_tap0 tap0 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_tap0 tap0 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* STAGE 1
Xp_mid1 mid1 tap0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_mid1 mid1 tap0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_tap1 tap1 mid1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_tap1 tap1 mid1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* PULSE
* pb is low from CLK's rise until the delayed, inverted CLK at tap1 falls. The wide nfets put the
* NAND's CLK threshold near that of tap0, so a slow CLK edge moves both ends of the pulse alike.
Xp_nand_clk pb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xp_nand_tap pb tap1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xn_nand_clk pb CLK nand_pd VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
Xn_nand_tap nand_pd tap1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
Xp_p p pb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_p p pb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* LATCH INPUT
* n = !D while p is high
Xp_in_d in_pu D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xp_in_pb n pb in_pu VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Xn_in_p n p in_pd VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
Xn_in_d in_pd D VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15

* KEEPER
* m = !n, driven back onto n while p is low
Xp_m m n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_m m n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp_keep_m keep_pu m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xp_keep_p n p keep_pu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_keep_pb n pb keep_pd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn_keep_m keep_pd m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* OUTPUT
* Q has its own inverter, so its load never reaches the keeper loop.
Xp_q Q n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_q Q n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
