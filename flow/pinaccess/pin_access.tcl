# One placed instance of a cell on the sky130hd platform, through pin_access.
#
# flow/pinaccess/pin_access.py sets the environment below and runs this once
# for each cell and orientation, then reads the database back with
# read_access.py. Each orientation gets a database of its own, because the
# bindings cannot tell which instance an access point was found for.
#
# PINACCESS_CELL         master name
# PINACCESS_ORIENTATION  R0 or MX
# PINACCESS_LEFS         our LEF files, after the platform's
# PINACCESS_UNCONNECTED  signal pins to leave without a net (pin_access skips them)
# PINACCESS_MARGIN       space left and right of the instance, in database units
# PINACCESS_MIN_POINTS   -min_access_points for pin_access
# PINACCESS_RUN          run folder for the netlist and the database

foreach name {CELL ORIENTATION LEFS UNCONNECTED MARGIN MIN_POINTS RUN} {
  if {![info exists ::env(PINACCESS_$name)]} {
    error "PINACCESS_$name is not set"
  }
}
set cell $::env(PINACCESS_CELL)
set orientation $::env(PINACCESS_ORIENTATION)
set unconnected $::env(PINACCESS_UNCONNECTED)
set margin $::env(PINACCESS_MARGIN)
set run $::env(PINACCESS_RUN)
set platform $::env(FLOW_HOME)/platforms/sky130hd

# Libraries
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
foreach lef $::env(PINACCESS_LEFS) {
  read_lef $lef
}
set db [ord::get_db]
set master [$db findMaster $cell]
if {$master eq "NULL"} {
  error "no LEF macro $cell"
}

# Netlist of one instance, each signal pin on a port of its own
set ports {}
set declarations ""
set connections {}
set signal_pins {}
foreach mterm [$master getMTerms] {
  if {[$mterm getSigType] in {POWER GROUND}} {
    continue
  }
  set pin [$mterm getName]
  lappend signal_pins $pin
  if {$pin in $unconnected} {
    continue
  }
  set direction [string tolower [$mterm getIoType]]
  lappend ports $pin
  append declarations "  $direction $pin;\n"
  lappend connections ".$pin\($pin\)"
}
foreach pin $unconnected {
  if {$pin ni $signal_pins} {
    error "$cell has no signal pin $pin"
  }
}
set netlist $run/top.v
set file [open $netlist w]
puts $file "module top ([join $ports {, }]);"
puts -nonewline $file $declarations
puts $file "  $cell u0 ([join $connections {, }]);"
puts $file "endmodule"
close $file
read_verilog $netlist
link_design top

# Floorplan of two rows, R0 below MX, with margin on either side of the cell
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]
set site [$master getSite]
set site_width [$site getWidth]
set row_height [$site getHeight]
if {$margin % $site_width != 0} {
  error "margin $margin is not a whole number of sites of $site_width"
}
set cell_width [expr {(([$master getWidth] + $site_width - 1) / $site_width) * $site_width}]
set die_width [expr {2 * $margin + $cell_width}]
proc microns {value} {
  return [expr {$value / double($::dbu)}]
}
initialize_floorplan -site [$site getName] \
  -die_area [list 0 0 [microns $die_width] [microns [expr {4 * $row_height}]]] \
  -core_area [list 0 [microns $row_height] [microns $die_width] [microns [expr {3 * $row_height}]]]
source $platform/make_tracks.tcl

# Instance in the row of its orientation
set block [ord::get_db_block]
set row_y ""
foreach row [$block getRows] {
  if {[$row getOrient] eq $orientation} {
    set row_y [lindex [$row getOrigin] 1]
    break
  }
}
if {$row_y eq ""} {
  error "no row in orientation $orientation"
}
set inst [$block findInst u0]
$inst setOrient $orientation
$inst setLocation $margin $row_y
$inst setPlacementStatus FIRM
set box [$inst getBBox]
puts "pinaccess: $cell in $orientation at ([$box xMin], [$box yMin]) to ([$box xMax], [$box yMax]),\
  signal pins {$signal_pins}, unconnected {$unconnected}"

# Block pins, then pin access
set_routing_layers -signal met1-met5
place_pins -hor_layers met3 -ver_layers met2
pin_access -min_access_points $::env(PINACCESS_MIN_POINTS)
write_db $run/pin_access.odb
