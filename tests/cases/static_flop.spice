* static_flop: a transmission-gate master-slave D flip-flop, rising edge, for the characteriser's tests
.subckt static_flop CLK D VGND VNB VPB VPWR Q

* CLOCK AND DATA INVERTERS
Xclkn_n clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclkn_p clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xclkp_n clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclkp_p clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xdn_n dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdn_p dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15

* MASTER: open while CLK is low, holds while it is high
Xmaster_gate_n dn clkn m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmaster_gate_p dn clkp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmb_n mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmb_p mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xmf_n mf mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmf_p mf mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmaster_keep_n mf clkp m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmaster_keep_p mf clkn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* SLAVE: open while CLK is high, holds while it is low
Xslave_gate_n mb clkp s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_gate_p mb clkn s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsb_n sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsb_p sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xsf_n sf sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsf_p sf sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xslave_keep_n sf clkn s VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xslave_keep_p sf clkp s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* OUTPUT
Xq_n Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xq_p Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends static_flop
