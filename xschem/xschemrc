# Project rc: the kit's rc first (symbols, models, PDK_ROOT), then the
# project's own folder on the library path and the sizes reader.
# Use: xschem --rcfile xschem/xschemrc ...; PDK_ROOT must name the kit root.
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  # The kit rc would guess a kit elsewhere; a wrong kit must stop the run.
  # (xschem hides this message when stderr is no terminal; xschem.mk says it.)
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}
source $::env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

set PROJECT_XSCHEM_DIR [file normalize [file dirname [info script]]]
append XSCHEM_LIBRARY_PATH :$PROJECT_XSCHEM_DIR

# Top level netlists as a .subckt, ports ordered by the sim_pinnumber of the
# schematic's pins (the symbol's order),
# so that netgen compares it with the extracted layout as it stands.
set top_is_subckt 1
set lvs_netlist 1
# Undo in memory: batch runs started together otherwise collide on disk.
set undo_type memory
# The kit rc opens a TCP server for a waveform viewer; a netlist run needs none.
set bespice_listen_port {}

source $PROJECT_XSCHEM_DIR/sizes.tcl
