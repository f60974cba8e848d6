glitch_tspcff_1: wrong-way Q excursion of aglet_tspcff_1 through CLK edges with D = Q held
.param vdd=1.8
.subckt glitch_dut CLK D VGND VNB VPB VPWR Q
Xcell CLK D VGND VNB VPB VPWR Q aglet_tspcff_1
.ends glitch_dut
.include benches/glitch_cycle.inc
.end
