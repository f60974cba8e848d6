# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# PORTS
set_input_delay 2.0 -clock clk [get_ports {rst_n sdi frame}]
set_output_delay 2.0 -clock clk [get_ports {word[*] word_valid crc_ok}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {rst_n sdi frame}]
set_load 0.010 [all_outputs]

# WORD LOAD
# The output word's clock gate is on only at the last CRC bit and the shift register's is off there, so the
# shift register never changes on an edge that loads the word. The enable proof (make enable-proof) shows the
# two enables are never 1 together. OpenSTA cannot see that, and would time a hold path from each shift register
# bit to its word bit on an edge where the two are never clocked together.
set_false_path -hold -from [get_cells -regexp {shift_[0-9]+}] -to [get_cells -regexp {word_[0-9]+}]
