* aglet_tspcff_1: TSPC D flip-flop, rising edge. W and L in um.
.SUBCKT aglet_tspcff_1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O

* STAGE 1
Xp_d x_pu D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xp_clk1 x CLK x_pu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_d x D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* STAGE 2
Xp_pre y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_x y x y_pd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn_clk2 y_pd CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* STAGE 3
* The y nfet sits at qn and the CLK nfet at VGND. In the other order the stack node is
* discharged while CLK is low, and qn shares charge with it on the rising edge (Q pulses).
Xp_y qn y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_y qn y qn_pd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn_clk3 qn_pd CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* OUTPUT
* The wide nfet puts the inverter's threshold low, so a dip on qn leaves Q near 0.
Xp_out Q qn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn_out Q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
