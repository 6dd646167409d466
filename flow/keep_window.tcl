# the phase window's width is the kit delay cells' delay, so the resizer may neither size nor remove them
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq "sky130_fd_sc_hd__dlygate4sd3_1"
      && [string match "phase.*_line.stage*.delay" [$inst getName]]} {
    $inst setDoNotTouch 1
    incr kept
  }
}
if {$kept == 0} {
  error "no phase window delay cells in the netlist"
}
puts "phase window delay cells kept: $kept"
