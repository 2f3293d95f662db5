# xschemrc: library paths for the jardq leaves
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]/symbols
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :/usr/local/share/xschem/xschem_library/devices
set netlist_type spice
set spiceprefix 1
set top_is_subckt 1
