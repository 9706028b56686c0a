# Report the masters that have signal pins but no Liberty cell
#
# Run as POST_SYNTH_TCL. OpenSTA has no arcs for such a master, so every path
# that enters or leaves one of its instances is untimed, and the log says so
# once for each master.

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
