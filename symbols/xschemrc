# the kit's libraries and model paths, then this folder
set symbols_folder [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$symbols_folder

# The testbench includes the cell's netlist named here. Its default is the copy that the symbol check writes,
# whose devices are subcircuit calls that ngspice can simulate. A batch run may name another netlist with
# --preinit, which runs before this file.
if {![info exists RECTIFIER3_NETLIST]} {
  set RECTIFIER3_NETLIST [file normalize $symbols_folder/../build/symbol_check/rectifier3.spice]
}
