# ------------------------------------------------------------------
# cell.tcl : Magic views of one cell from its raw GDS
# ------------------------------------------------------------------
#
# CELL=itc_gryi_1 magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/cell.tcl
#
# BUILD (default build) holds layout/CELL/CELL.{gds,sp} and takes the
# mag/, gds/ and lef/ views.

if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "cell.tcl: set CELL to the cell name"
    quit -noprompt
}
set cell    $env(CELL)
set build   [expr {[info exists env(BUILD)] && $env(BUILD) ne "" ? $env(BUILD) : "build"}]
set raw     $build/layout/$cell/$cell.gds
set netlist $build/layout/$cell/$cell.sp

# ------------------------------------------------------------------
# port order and direction from the layout netlist
# ------------------------------------------------------------------

proc subckt_ports {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "no .subckt $cell in $path"
}

proc fail {message} {
    puts stderr "cell.tcl: $message"
    quit -noprompt
    exit 1
}

if {[catch {subckt_ports $netlist $cell} ports]} { fail $ports }
set supply [lsearch -exact $ports VGND]
if {$supply < 0 || [lrange $ports $supply [expr {$supply + 3}]] ne {VGND VNB VPB VPWR}} {
    fail "ports of $cell lack VGND VNB VPB VPWR"
}

# name  class  use
set kinds {
    VGND {bidirectional ground}
    VNB  {bidirectional ground}
    VPB  {bidirectional power}
    VPWR {bidirectional power}
}

# ------------------------------------------------------------------
# read the raw GDS
# ------------------------------------------------------------------

if {![file exists $raw]} { fail "no raw layout $raw" }
gds maskhints yes
gds read $raw
load $cell
select top cell

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------

set index 0
foreach name $ports {
    incr index
    if {[dict exists $kinds $name]} {
        lassign [dict get $kinds $name] class use
    } elseif {$index <= $supply} {
        lassign {input signal} class use
    } else {
        lassign {output signal} class use
    }
    if {[catch {findlabel $name} message]} { fail "no label $name: $message" }
    port make $index
    port $name class $class
    port $name use $use
    if {$name in {VGND VPWR}} { port $name shape abutment }
}

# ------------------------------------------------------------------
# abstract properties and views
# ------------------------------------------------------------------

property LEFclass CORE
property LEFsite unithd
property LEFsymmetry "X Y"

foreach folder {mag gds lef} { file mkdir $build/$folder }
gds nodatestamp yes
gds write $build/gds/$cell.gds
lef write $build/lef/$cell.lef

# save renames a cell to any path it is given, so it runs in the folder
set root [pwd]
cd $build/mag
save $cell
cd $root
puts "cell.tcl: $cell written, [llength $ports] ports"
quit -noprompt
