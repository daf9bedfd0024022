package require json

namespace eval ::sizes {
  variable design_dir [file normalize [file join [file dirname [info script]] .. design]]
  variable cache [dict create]
}

# Value at a key path of design/CELL.sizes.json, for tcleval() in schematic
# attributes. A missing file or key is a Tcl error, and check_netlist.py then
# finds the value absent from the netlist.
proc sizes_get {cell args} {
  set path [file join $::sizes::design_dir $cell.sizes.json]
  if {![dict exists $::sizes::cache $cell]} {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    dict set ::sizes::cache $cell [::json::json2dict $text]
  }
  set data [dict get $::sizes::cache $cell]
  if {![dict exists $data {*}$args]} {
    error "sizes_get: $path has no [join $args .]"
  }
  return [dict get $data {*}$args]
}

# Total W of a transistor of design/CELL.sizes.json. The sizes file gives the
# width of one finger, and the kit device's W counts every finger.
proc sizes_width {cell device} {
  set finger [sizes_get $cell devices $device w_um]
  set fingers [sizes_get $cell devices $device nf]
  return [format %.10g [expr {$finger * $fingers}]]
}

# Instance names of an entry of design/CELL.sizes.json that carries a count
# (GROUP is devices, resistors or capacitors), for the name attribute: NAME
# when the count is 1, else the list NAME_1,...,NAME_count, which xschem
# netlists as one card per unit. A count that is no whole number of at least
# 1 is a Tcl error, and check_devices.py then finds the units absent.
proc sizes_instances {cell group entry} {
  set count [sizes_get $cell $group $entry count]
  if {![string is integer -strict $count] || $count < 1} {
    error "sizes_instances: $cell $group $entry count is $count, not a whole number of at least 1"
  }
  if {$count == 1} {
    return $entry
  }
  set names {}
  for {set k 1} {$k <= $count} {incr k} {
    lappend names ${entry}_$k
  }
  return [join $names ,]
}
