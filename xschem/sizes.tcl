# Sizes for schematic attributes, read from design/CELL.sizes.json (written by
# lizampsizer), so that no value is typed twice. In an instance attribute:
#   L=tcleval([sizes_get scamp_rnet unit l_um])
# xschem evaluates tcleval(...) when it netlists. A missing file or key is a
# Tcl error, and check_netlist.py then finds the value absent from the netlist.
package require json

namespace eval ::sizes {
  variable design_dir [file normalize [file join [file dirname [info script]] .. design]]
  variable cache [dict create]
}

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
