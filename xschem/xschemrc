# xschemrc                Wickfin schematic search path and netlist options

set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/interp
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/asap7
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices

set netlist_type spice
set top_is_subckt 1
set undo_type memory

# Instance arrays netlist as x_3_ rather than x[3], which ngspice's probes cannot name.
set bus_replacement_char {__}
