# Taps go in the unithd rows only, every 14 um (checkerboard, as the platform places them)
source [file join [file dirname [info script]] rows.tcl]

set stash [aglet_rows_stash aglet_dbl]
tapcell -distance 14 -tapcell_master $::env(TAP_CELL_NAME)
aglet_rows_restore $stash
