# ------------------------------------------------------------------
# release_netlist.tcl : dont_touch of hold_netlist.tcl lifted
# ------------------------------------------------------------------

set released_cells [get_cells *]
set released_nets  [get_nets *]

unset_dont_touch $released_cells
unset_dont_touch $released_nets

puts "release_netlist: [llength $released_cells] instances and [llength $released_nets] nets released"
