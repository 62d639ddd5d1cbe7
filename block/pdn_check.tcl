# Supply vias kept out of the rows

# count the supply's via stacks inside and outside the core
set block [ord::get_db_block]
set core [$block getCoreArea]
set inside 0
set outside 0
foreach net_name {VDD VSS} {
  foreach swire [[$block findNet $net_name] getSWires] {
    foreach wire [$swire getWires] {
      if { ![$wire isVia] } {
        continue
      }
      if { [$wire xMax] > [$core xMin] && [$wire xMin] < [$core xMax] &&
           [$wire yMax] > [$core yMin] && [$wire yMin] < [$core yMax] } {
        incr inside
      } else {
        incr outside
      }
    }
  }
}
puts "pdn_check: $outside supply vias in the margins, $inside over the rows"

# The TMR cells and the guard gate run Metal2 and Metal3 joins over their
# rails, so a via over the rows could short them to a supply.
if { $inside > 0 } {
  error "pdn_check: $inside supply vias lie over the rows"
}
