# ------------------------------------------------------------------
# sta.tcl : latest arrival of each output edge, with its start
# ------------------------------------------------------------------

# netlist, top, constraints, parasitics, Liberty list and output files
foreach name {STA_NETLIST STA_TOP STA_SDC STA_SPEF STA_LIBS STA_ARRIVALS STA_CHECKS} {
  if {![info exists ::env($name)]} {
    puts "sta: $name is not set"
    exit 1
  }
}

foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
read_sdc $::env(STA_SDC)
if {$::env(STA_SPEF) ne "-"} {
  read_spef $::env(STA_SPEF)
}

# Each output edge takes the later of its paths from rising and from falling
# inputs, so that the start edge is known as well as the start point.
set file [open $::env(STA_ARRIVALS) w]
puts $file "output,edge,arrival_ns,start,start_edge"
set ports {}
foreach port [all_outputs] {
  lappend ports [get_full_name $port]
}
foreach name [lsort -dictionary $ports] {
  foreach edge {rise fall} {
    set best {}
    foreach start_edge {rise fall} {
      set ends [find_timing_paths -path_delay max -${start_edge}_from [all_inputs] \
                  -${edge}_to [get_ports $name] -group_path_count 1]
      if {[llength $ends] == 0} {
        continue
      }
      set end [lindex $ends 0]
      set arrival [get_property [lindex [get_property $end points] end] arrival]
      if {$best eq {} || $arrival > [lindex $best 0]} {
        set best [list $arrival [get_full_name [get_property $end startpoint]] $start_edge]
      }
    }
    if {$best eq {}} {
      puts "sta: no path reaches $name $edge"
      exit 1
    }
    puts $file [format "%s,%s,%.4f,%s,%s" $name $edge {*}$best]
  }
}
close $file

# OpenSTA's own report of the latest path, which the summary sets beside the arrivals
sta::redirect_file_begin $::env(STA_CHECKS)
report_checks -path_delay max -format json
sta::redirect_file_end
