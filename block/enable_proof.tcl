yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# CELL FUNCTIONS FROM LIBERTY
# The kit Liberty gives the clock gates no GCLK function, so they come in as empty modules with their pins only.
# The proof needs nothing from them but the net on GATE.
read_liberty -ignore_miss_func $kit
read_liberty -lib -nooverwrite $kit
read_liberty lib/aglet__tt_025C_1v80.lib
setattr -mod -unset blackbox =sky130_fd_sc_hd__dlclkp_1

# NETLIST
read_verilog $::env(DESER_NETLIST)
hierarchy -check -top deser
select -assert-count 1 deser/shift_gate deser/t:sky130_fd_sc_hd__dlclkp_1 %i
select -assert-count 1 deser/word_gate deser/t:sky130_fd_sc_hd__dlclkp_1 %i
flatten
select -assert-none =t:sky130_*

# REGISTERS CUT
# Every flip-flop and latch is removed and its output becomes a free input of the proof.
delete t:\$_DFF_* t:\$_DFFE_* t:\$_SDFF* t:\$_DLATCH_* t:\$_SR_* t:\$_ALDFF* t:\$_DFFSR*
select -assert-none t:\$_*FF* t:\$_DLATCH* t:\$_SR_*
setundef -undriven -expose
select -list deser/i:*

# PROOF
select -assert-count 1 deser/w:shift_gate.GATE
select -assert-count 1 deser/w:word_gate.GATE
sat -set word_gate.GATE 1 -prove shift_gate.GATE 0 -show-inputs -verify
