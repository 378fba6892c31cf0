# Project xschemrc: the kit's settings, then our own cells
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells
set netlist_dir [file dirname [file normalize [info script]]]/build/netlist
# ota_quarter is a drawn cell, so a parent's netlist must not carry its own
# copy of the slice's subcircuit, which would shadow the extracted one
set xschem_libs {/ota_quarter\.sym$}
