* CAPACITANCES TO VGND
* c_clk is on CLK. c_switched is charged from VPWR while CLK is high and emptied into VGND while
* CLK is low. c_d1 and c_d0 are on CLK while D is at 1, or at 0.
.param c_clk=0 c_switched=0 c_d1=0 c_d0=0
.model standin_on_high sw vt={0.7*vdd} vh=0 ron=1k roff=1e12
.model standin_on_low sw vt={-0.3*vdd} vh=0 ron=1k roff=1e12

* STAND-INS
* The switches break before they make, and 1 kOhm with 10 fF settles well within a phase.
.subckt energy_standin CLK D VGND VNB VPB VPWR Q
Cclk CLK VGND {c_clk}
Sup VPWR switched CLK VGND standin_on_high
Sdown switched VGND VGND CLK standin_on_low
Cswitched switched VGND {c_switched}
Sd1 CLK on_d1 D VGND standin_on_high
Cd1 on_d1 VGND {c_d1}
Sd0 CLK on_d0 VGND D standin_on_low
Cd0 on_d0 VGND {c_d0}
Rq Q VGND 1meg
.ends energy_standin

.subckt aglet_tspcff_1 CLK D VGND VNB VPB VPWR Q
X1 CLK D VGND VNB VPB VPWR Q energy_standin
.ends aglet_tspcff_1

.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
X1 CLK D VGND VNB VPB VPWR Q energy_standin
.ends sky130_fd_sc_hd__dfxtp_1

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Ra A VGND 1meg
Ry Y VGND 1meg
.ends sky130_fd_sc_hd__inv_1
