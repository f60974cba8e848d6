* Two inverters in a chain, for the CDL reader's tests.
.SUBCKT chain A VGND VNB VPB VPWR Y
XP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42
+ L=0.15
XP2 Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
XN2 Y mid VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
.ENDS
