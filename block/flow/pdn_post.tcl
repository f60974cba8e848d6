# aglet_dbl rows back after pdngen, then the grid's own check
source [file join [file dirname [info script]] rows.tcl]

aglet_rows_restore $::aglet_dbl_rows
check_power_grid -net VDD
check_power_grid -net VSS
