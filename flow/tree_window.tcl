# the clock tree must reconnect the delay lines' inputs to its leaves, which it refuses on a
# don't-touch cell (ODB-0370), so the mark is lifted for the tree alone and set again after it
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] eq "sky130_fd_sc_hd__dlygate4sd3_1"
      && [string match "phase.*_line.stage*.delay" [$inst getName]]} {
    $inst setDoNotTouch 0
  }
}
