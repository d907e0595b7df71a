# -----------------------------------------------------------------------------
# pre_cts.tcl    releases the preserved cells for the clock tree
# -----------------------------------------------------------------------------
# repair_clock_inverters moves the preserved drivers' inputs onto cloned
# inverters and stops on a dont_touch instance (ODB-0370). The cells are
# released here and preserved again in post_cts.tcl, before timing repair.
foreach instance [[ord::get_db_block] getInsts] {
  if { [$instance isDoNotTouch] } {
    $instance setDoNotTouch 0
  }
}
