# ------------------------------------------------------------------------------
# final_checks.tcl    Routing checks, cell count and area of the controller
# ------------------------------------------------------------------------------
read_db $::env(LINETAG_ODB)
set block [ord::get_db_block]
set micron [$block getDefUnits]

# ------------------------------------------------------------------------------
# Antennas and open nets
# ------------------------------------------------------------------------------
check_antennas -report_file $::env(LINETAG_REPORTS)/antennas.rpt

set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "Unrouted nets: $unrouted"

# ------------------------------------------------------------------------------
# Cells and die
# ------------------------------------------------------------------------------
# Fill, decap and tap cells hold no logic and are left out of the count.
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP}} continue
  if {[regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]]} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
}
puts "Standard cells: $cells"
puts [format "Standard cell area: %.2f um2" $area]

set die [$block getDieArea]
puts [format "Die size: %.3f x %.3f um" \
  [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]
