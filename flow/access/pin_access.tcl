# The access points that OpenROAD's detailed router finds on one signal pin of one cell, printed as
# `amber-arbiter access` prints its own (Pin access document, "Against OpenROAD's pin access").
foreach name {AMBER_PLATFORM ACCESS_CELL ACCESS_PIN} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "pin_access.tcl: $name is not set"
  }
}
set cell_name $::env(ACCESS_CELL)
set pin_name $::env(ACCESS_PIN)
# Via in pin on Metal1 rejects a Via1 whose Metal1 overhangs the pin, as our landing rule does
set via_in_pin 0
if {[info exists ::env(ACCESS_VIA_IN_PIN)]} {
  set via_in_pin $::env(ACCESS_VIA_IN_PIN)
  if {$via_in_pin ni {0 1}} {
    error "pin_access.tcl: ACCESS_VIA_IN_PIN is '$via_in_pin', not 0 or 1"
  }
}

set_thread_count 1
read_lef $::env(AMBER_PLATFORM)/amber_a8t_tech.lef
read_lef $::env(AMBER_PLATFORM)/amber_a8t.lef

set db [ord::get_db]
set tech [$db getTech]
set master [$db findMaster $cell_name]
if {$master eq "NULL"} {
  error "pin_access.tcl: no macro $cell_name"
}
set terminal [$master findMTerm $pin_name]
if {$terminal eq "NULL" || [$terminal getSigType] ne "SIGNAL"} {
  error "pin_access.tcl: $cell_name has no signal pin $pin_name"
}

# One instance at the origin of a row as wide as the cell
set site [$master getSite]
set width [$master getWidth]
if {$site eq "NULL" || $width % [$site getWidth] != 0} {
  error "pin_access.tcl: $cell_name does not fill whole sites"
}
set block [odb::dbBlock_create [odb::dbChip_create $db $tech] $cell_name]
$block setDieArea [odb::new_Rect 0 0 $width [$master getHeight]]
odb::dbRow_create $block row0 $site 0 0 R0 HORIZONTAL [expr {$width / [$site getWidth]}] [$site getWidth]
set instance [odb::dbInst_create $block $master cell0]
$instance setOrigin 0 0
$instance setOrient R0
$instance setPlacementStatus PLACED

# Pin access passes over a pin without a net, so only the pin asked for has one
[$instance findITerm $pin_name] connect [odb::dbNet_create $block $pin_name]

source [file join [file dirname [file normalize [info script]]] .. platform make_tracks.tcl]
set_routing_layers -signal Metal2-Metal5

# With one point asked for, generation stops after its first and cheapest kind, the crossings of a
# Metal2 track with a Metal1 track, whenever the pin has one
set options {-min_access_points 1 -verbose 1}
if {$via_in_pin} {
  lappend options -via_in_pin_bottom_layer Metal1 -via_in_pin_top_layer Metal1
}
pin_access {*}$options

set micron [$tech getDbUnitsPerMicron]
# The wrappers return the access points of a pin or an instance terminal as bare pointers, and only
# the block's list as objects; it holds the one pin's points alone, since no other pin has a net
set points {}
foreach point [$block getAccessPoints] {
  set owner [[[$point getMPin] getMTerm] getName]
  set layer [[$point getLayer] getName]
  lassign [$point getPoint] x y
  if {$owner ne $pin_name || $layer ne "Metal1" || ![$point hasAccess UP]} {
    error "pin_access.tcl: access point of $owner on $layer at $x $y is not a Via1 access of $pin_name"
  }
  lappend points [list $x $y]
}
set line [list $cell_name $pin_name [llength $points]]
foreach point [lsort -integer -index 0 [lsort -integer -index 1 $points]] {
  lassign $point x y
  lappend line [format "%.3f,%.3f" [expr {double($x) / $micron}] [expr {double($y) / $micron}]]
}
puts [join $line]
