# ------------------------------------------------------------------
# hold_netlist.tcl : netlist marked dont_touch for one step
# ------------------------------------------------------------------

# Nets are held as well as instances: the resizer buffers a net without
# touching the cell that drives it.
set held_cells [get_cells *]
set held_nets  [get_nets *]

set_dont_touch $held_cells
set_dont_touch $held_nets

puts "hold_netlist: [llength $held_cells] instances and [llength $held_nets] nets held"
