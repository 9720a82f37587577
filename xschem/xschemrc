# the kit's rc reads env(PDK), which the shell may point at another kit
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set netlist_dir [file normalize [file dirname [info script]]/../build/netlist]
