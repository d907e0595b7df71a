# -----------------------------------------------------------------------------
# preserve.tcl    keeps the hand-placed cells from the resizer
# -----------------------------------------------------------------------------
# The phase delays and drivers are sized by hand against the transistor
# benches, so repair may neither resize nor remove them.
set preserved {
  enable_latch access_gate clock_delay feedback_delay
  tail_delay1 tail_delay2 tail_delay3 tail_delay4 latch_delay
  wlr_driver wlw_driver fbo_driver wd_en_driver le_driver pre_n_driver
}

# global_connect skips dont_touch instances (ODB-0383), so their supply pins
# are joined here first
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

foreach name $preserved {
  set instance [[ord::get_db_block] findInst $name]
  if { $instance == "NULL" } {
    error "hand-placed cell $name is missing from the netlist"
  }
  $instance setDoNotTouch 1
  puts "preserved $name [[$instance getMaster] getName]"
}
