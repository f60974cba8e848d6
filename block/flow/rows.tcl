# Double-height rows set aside while taps and rails are made from the unithd rows alone

proc aglet_rows_stash { site_name } {
  set block [ord::get_db_block]
  set stash {}
  foreach row [$block getRows] {
    if { [[$row getSite] getName] ne $site_name } {
      continue
    }
    lappend stash [list [$row getName] [$row getSite] {*}[$row getOrigin] [$row getOrient] \
      [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
  if { [llength $stash] == 0 } {
    utl::error FLW 1 "no $site_name rows in the floorplan"
  }
  return $stash
}

proc aglet_rows_restore { stash } {
  set block [ord::get_db_block]
  foreach entry $stash {
    lassign $entry name site x y orient direction count spacing
    odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
  }
}
