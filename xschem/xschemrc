# LIBRARIES
# PDK_ROOT must be set, so that a missing kit stops the netlist rather than leaving its symbols unresolved.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# NETLIST
# The kit symbols are netlisted in their simulation format, with source and drain areas, perimeters
# and nrd = nrs = 0.29/W, as a designer's schematic run would have them.
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
set lvs_netlist 0
