# followpins would put VDD on the upper edge of every R0 aglet_dbl row, where the unithd rows put VSS (design
# review R1), so the aglet_dbl rows are set aside while the platform's grid script and pdngen run from the unithd
# rows alone. pdn_post.tcl puts them back.
source [file join [file dirname [info script]] rows.tcl]

set ::aglet_dbl_rows [aglet_rows_stash aglet_dbl]
