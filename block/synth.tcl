yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set own lib/aglet__tt_025C_1v80.lib

# CELL LIBRARIES
read_liberty -lib $own
read_liberty -lib $kit

# RTL
read_verilog -defer block/deser.v
hierarchy -check -top deser

# LOGIC
synth -flatten -top deser
opt_clean -purge

# Every register is an instantiated cell, so none may have been inferred.
select -assert-none t:\$*ff* t:\$*FF* t:\$*latch* t:\$*LATCH* t:\$sr t:\$_SR*

# The kit's probe, low-power and delay cells are kept out of the logic.
abc -liberty $kit -dont_use *probe* -dont_use *lpflow* -dont_use *macro_sparecell* \
    -dont_use *clkdlybuf* -dont_use *dlygate* -dont_use *dlymetal*
opt_clean -purge

# CONSTANTS AND NETLIST
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
select -assert-none t:\$*
select -assert-count 1 n:shift_gate t:sky130_fd_sc_hd__dlclkp_1 %i
select -assert-count 1 n:word_gate t:sky130_fd_sc_hd__dlclkp_1 %i
select -assert-count 16 t:aglet_tspcff_1
tee -o build/block/synth_stat.txt stat -liberty $kit -liberty $own
write_verilog -noattr -noexpr -nohex -nodec build/block/deser_synth.v
