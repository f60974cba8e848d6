# DESIGN
foreach liberty $liberty_files {
  read_liberty $liberty
}
read_verilog $verilog
link_design power_bench
puts "linked [get_name [get_property [get_lib_cells -of_objects [get_cells flop]] library]]"

# CLOCK AND DATA
# The clock stays ideal, so the flop's CLK pin sees the set transition and not the buffer's slew.
create_clock -name clk -period $period -waveform [list $clock_rise $clock_fall] [get_ports clk]
set_clock_transition $slew [get_clocks clk]
set_input_transition $slew [get_ports d]

# ONE REPORT FOR EACH DATA ACTIVITY
# -activity counts transitions of d in a clock period.
foreach {label activity} $activities {
  set_power_activity -input_ports d -activity $activity -duty 0.5
  puts "activity $label"
  report_power -instances [get_cells {flop clock_buffer}] -digits $digits
}
puts "power bench done"
