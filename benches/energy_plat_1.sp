energy_plat_1: energy per cycle of aglet_plat_1 at data activity 0, 0.5 and 1
.param vdd=1.8
.subckt energy_dut CLK D VGND VNB VPB VPWR Q
Xcell CLK D VGND VNB VPB VPWR Q aglet_plat_1
.ends energy_dut
.include benches/energy_cycle.inc
.end
