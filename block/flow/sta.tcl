# Routed deserialiser at one corner: our Liberty and the kit's, parasitics from the layout, SDF out.
# The caller sets AGLET_LIBS, AGLET_NETLIST, AGLET_SPEF, AGLET_SDC and AGLET_SDF.

foreach lib $::env(AGLET_LIBS) {
  read_liberty $lib
}
read_verilog $::env(AGLET_NETLIST)
link_design deser
read_spef $::env(AGLET_SPEF)
read_sdc $::env(AGLET_SDC)
set_propagated_clock [all_clocks]

# rst_n reaches the reset flip-flops' RESET_B, whose clear arcs OpenSTA leaves out unless told, and the SDF would
# then give the gate-level runs a zero delay from RESET_B to Q
set sta_preset_clear_arcs_enabled 1

# REPORTS
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
foreach gate {shift_gate word_gate} {
  report_checks -to [get_pins $gate/GATE] -path_delay max -digits 3
}
report_check_types -max_slew -max_capacitance -violators

# FIGURES
puts "figure setup_slack [worst_slack -max]"
puts "figure hold_slack [worst_slack -min]"
foreach gate {shift_gate word_gate} {
  puts "figure ${gate}_setup_slack [get_property [get_pins $gate/GATE] slack_max]"
}
puts "figure period [get_property [get_clocks clk] period]"
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"

write_sdf -divider . -digits 4 -no_timestamp $::env(AGLET_SDF)
