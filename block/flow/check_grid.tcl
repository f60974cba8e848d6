# Power grid of the routed block, with every placed cell on it, then its size
read_db $::env(AGLET_ODB)
check_power_grid -net VDD
check_power_grid -net VSS

# SIZE
set counts [dict create logic 0 tap 0 fill 0]
set areas [dict create logic 0.0 tap 0.0 fill 0.0]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if { [string match *tapvpwrvgnd* $name] } {
    set kind tap
  } elseif { [$master isFiller] || [string match *decap* $name] || [string match *fill* $name] } {
    set kind fill
  } else {
    set kind logic
  }
  dict incr counts $kind
  dict set areas $kind [expr { [dict get $areas $kind] + [$master getWidth] * [$master getHeight] / 1e6 }]
}
foreach kind {logic tap fill} {
  puts [format "cells %s %d %.2f um2" $kind [dict get $counts $kind] [dict get $areas $kind]]
}
set core [[ord::get_db_block] getCoreArea]
puts [format "core %.2f by %.2f um" [expr { [$core dx] / 1000.0 }] [expr { [$core dy] / 1000.0 }]]
