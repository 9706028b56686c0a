# Report the masters that have signal pins but no Liberty cell, and latch GATE pins without a clock
#
# Run as POST_SYNTH_TCL. OpenSTA has no arcs for a master without Liberty, so
# every path that enters or leaves one of its instances is untimed, and the log
# says so once for each master. A latch whose GATE carries no clock is not
# timed either, and showcase.mk fails unless the log says every GATE has one.

set untimed_count [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if { [get_lib_cells -quiet */$name] != {} } {
    continue
  }
  set signal_pins 0
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] ni {POWER GROUND} } {
      incr signal_pins
    }
  }
  if { $signal_pins > 0 } {
    dict incr untimed_count $name
  }
}

dict for {name count} $untimed_count {
  puts "showcase: $name has no Liberty, so paths through its $count instances are untimed"
}
if { [dict size $untimed_count] == 0 } {
  puts "showcase: every master with signal pins has Liberty"
}

set unclocked {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] ni {nachain_dicelat_1 nachain_tmrlat_1} } {
    continue
  }
  set gate [get_pins [$inst getName]/GATE]
  if { [llength [get_property $gate clocks]] == 0 } {
    lappend unclocked [$inst getName]/GATE
  }
}
foreach pin $unclocked {
  puts "showcase: latch pin $pin has no clock"
}
if { [llength $unclocked] == 0 } {
  puts "showcase: every latch GATE pin has a clock"
}
