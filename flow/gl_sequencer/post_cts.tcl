# -----------------------------------------------------------------------------
# post_cts.tcl    flat clock tree and timing repair
# -----------------------------------------------------------------------------
set block [ord::get_db_block]
set port_net [[$block findBTerm clk] getNet]

proc input_pins { net } {
  set pins {}
  foreach iterm [$net getITerms] {
    if { [$iterm getIoType] == "INPUT" } {
      lappend pins $iterm
    }
  }
  return $pins
}

proc output_net { instance } {
  foreach iterm [$instance getITerms] {
    if { [$iterm getIoType] == "OUTPUT" } {
      return [$iterm getNet]
    }
  }
  return "NULL"
}

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
# The tree builder gives 24 sinks a root, a second root for the registers
# and the leaves, 0.38 ns at the slow corner. One level of leaves meets the
# fanout limit, so every buffer above the leaves is removed and the leaves
# are driven from the port. A buffer with a single sink goes too, and its
# sink moves onto the port.

# Walk the tree
set buffers {}
set dummies {}
set nets [list $port_net]
while { [llength $nets] } {
  set net [lindex $nets 0]
  set nets [lrange $nets 1 end]
  foreach iterm [input_pins $net] {
    set instance [$iterm getInst]
    set master [[$instance getMaster] getName]
    set output [output_net $instance]
    if { [string match sg13g2_buf_* $master] } {
      lappend buffers $instance
      lappend nets $output
    } elseif { $output == "NULL" } {
      lappend dummies $instance
    }
  }
}

# Sort leaves from upper buffers
set leaves {}
set upper {}
foreach buffer $buffers {
  set sinks {}
  foreach iterm [input_pins [output_net $buffer]] {
    set load [$iterm getInst]
    if { [lsearch -exact $buffers $load] < 0 && [lsearch -exact $dummies $load] < 0 } {
      lappend sinks $iterm
    }
  }
  if { [llength $sinks] > 1 } {
    lappend leaves $buffer
  } else {
    lappend upper $buffer
    foreach iterm $sinks {
      $iterm disconnect
      $iterm connect $port_net
    }
  }
}
if { [llength $leaves] == 0 } {
  error "the clock tree has no leaf buffers"
}

# Rewire and remove
foreach leaf $leaves {
  set input [$leaf findITerm A]
  $input disconnect
  $input connect $port_net
}
foreach instance [concat $upper $dummies] {
  set net [output_net $instance]
  foreach iterm [$instance getITerms] {
    $iterm disconnect
  }
  puts "removed [$instance getName] [[$instance getMaster] getName]"
  odb::dbInst_destroy $instance
  if { $net != "NULL" && [llength [$net getITerms]] == 0 } {
    odb::dbNet_destroy $net
  }
}

set fanout [llength [input_pins $port_net]]
if { $fanout > 8 } {
  error "the clk port drives $fanout pins, over the fanout limit of 8"
}
foreach leaf $leaves {
  puts "leaf [$leaf getName] [[$leaf getMaster] getName],\
        [llength [input_pins [output_net $leaf]]] sinks"
}
puts "clk drives $fanout pins"

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] preserve.tcl]
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after repair failed: $message"
}
check_placement -verbose
