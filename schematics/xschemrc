# Avens xschem rc: pass with --rcfile. Requires PDK_ROOT in the environment.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set bespice_listen_port {}
set lvs_netlist 1
# the project's own symbols (schematics/stacks/adder.sym) by a path relative to this folder
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
