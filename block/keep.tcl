# Netlist kept as written

# connect the supplies first
# global_connect skips instances marked dont_touch, here and in every later
# stage (ODB-0383 warnings there are expected), so the rails are joined now.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# mark every instance and signal net
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  $inst setDoNotTouch 1
}
foreach net [$block getNets] {
  if { [$net getSigType] ni {POWER GROUND} } {
    $net setDoNotTouch 1
  }
}
puts "keep: [llength [$block getInsts]] instances and their nets marked dont_touch"
