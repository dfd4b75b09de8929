#### xschem set-up of murex-vref.
#### The kit's settings (symbol paths, model paths), then the project's cell
#### folder and the netlist options the cell views under cells/ rely on.

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr {murex-vref: PDK_ROOT is not set}
  exit 1
}
#### the kit's rcfile reads PDK: it must name this kit, whatever the shell says
set ::env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

#### project cells (this folder) after the kit's libraries
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

#### spice netlist, top level written as a .subckt with the symbol's port
#### order; device lines from each symbol's 'format' (X prefix for the kit's
#### MOSFETs), not from 'lvs_format'
set netlist_type spice
set top_is_subckt 1
set lvs_netlist 0
set spiceprefix 1
