# -----------------------------------------------------------------------------
# pre_place.tcl    input buffer between en and en_q
# -----------------------------------------------------------------------------
# buffer_ports skips en because it reaches the preserved enable_latch. With
# the port driving en_q, hold repair finds no driver to add delay behind, so
# en_q gets its own buffer here. The latch stays on the port, because its
# path goes on to the clock gating check at access_gate. The buffer is kept
# from remove_buffers until pre_cts.tcl releases every cell.
set block [ord::get_db_block]
set en_net [$block findNet en]
set loads {}
foreach iterm [$en_net getITerms] {
  if { [[$iterm getInst] getName] != "enable_latch" } {
    lappend loads [get_pins [[$iterm getInst] getName]/[[$iterm getMTerm] getName]]
  }
}
if { [llength $loads] != 1 } {
  error "en reaches [llength $loads] pins besides enable_latch, where en_q alone was expected"
}

insert_buffer -buffer_cell sg13g2_buf_1 -net en -load_pins $loads -buffer_name en_input

set buffer "NULL"
foreach iterm [$en_net getITerms] {
  if { [string match en_input* [[$iterm getInst] getName]] } {
    set buffer [$iterm getInst]
  }
}
if { $buffer == "NULL" } {
  error "the buffer between en and en_q was not inserted"
}
$buffer setDoNotTouch 1
