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
# The kit symbols are netlisted in their LVS format, which gives W, L, nf and m only. Their simulation
# format adds nrd = nrs = 0.29/W, which overrides the model's own default of 0.14/w and moves the
# operating point of the core away from the hand sizing. Source and drain areas and perimeters are
# dropped with it, so a schematic run has no junction capacitance.
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
set lvs_netlist 1
