# Lock copies at fixed places

# Each lock copy (guard gate on D, guard gate on CK, flip-flop) sits in one
# row, and the copies' rows are spread over the core with at least three rows
# between them, well beyond the TMR copy spacing.
set block [ord::get_db_block]
set rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
set row_count [llength $rows]
set site_width [[[lindex $rows 0] getSite] getWidth]
set left_sites 10

set outlines {}
foreach copy {0 1 2} {
  set row [lindex $rows [expr {int(($copy + 0.5) * $row_count / 3)}]]
  lassign [$row getOrigin] x y
  set x [expr {$x + $left_sites * $site_width}]
  set first_x $x
  foreach name [list lock_gd$copy lock_gc$copy lock_ff$copy] {
    set inst [$block findInst $name]
    if { $inst == "NULL" } {
      error "floorplan: no instance $name"
    }
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    set x [expr {$x + [[$inst getMaster] getWidth]}]
  }
  lappend outlines [list $first_x $y $x [expr {$y + [[$row getSite] getHeight]}]]
  puts "floorplan: lock copy $copy in [$row getName] from x [ord::dbu_to_microns $first_x] um"
}

# check the gap between copies' outlines, which no diffusion crosses
set least ""
foreach {a b} {0 1 1 2 0 2} {
  lassign [lindex $outlines $a] ax0 ay0 ax1 ay1
  lassign [lindex $outlines $b] bx0 by0 bx1 by1
  set dx [expr {max(0, max($bx0 - $ax1, $ax0 - $bx1))}]
  set dy [expr {max(0, max($by0 - $ay1, $ay0 - $by1))}]
  set gap [expr {hypot($dx, $dy) / [$block getDbUnitsPerMicron]}]
  if { $least == "" || $gap < $least } {
    set least $gap
  }
}
# Outlines at twice the copy spacing of rules/hv33.toml (5 um) keep the
# diffusions, which lie inside the outlines, clear of the rule with margin.
puts "floorplan: least gap between lock copies [format %.2f $least] um"
if { $least < 10.0 } {
  error "floorplan: lock copies are closer than 10 um"
}
