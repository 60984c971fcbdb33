# ------------------------------------------------------------------
# cell.tcl : Magic views of one cell from its raw GDS
# ------------------------------------------------------------------
#
# CELL=itc_gryi_1 magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/cell.tcl
#
# BUILD (default build) holds layout/CELL/CELL.gds and CELL.sp, and takes
# the mag/, gds/ and lef/ views. Any failure exits with status 1.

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

proc views {cell build} {
    set raw     $build/layout/$cell/$cell.gds
    set netlist $build/layout/$cell/$cell.sp

    # port order and direction from the layout netlist
    set ports [subckt_ports $netlist $cell]
    set supply [lsearch -exact $ports VGND]
    if {$supply < 0 || [lrange $ports $supply [expr {$supply + 3}]] ne {VGND VNB VPB VPWR}} {
        error "ports of $cell lack VGND VNB VPB VPWR"
    }
    set kinds {
        VGND {bidirectional ground}
        VNB  {bidirectional ground}
        VPB  {bidirectional power}
        VPWR {bidirectional power}
    }

    # raw GDS, with its implants kept as mask hints
    if {![file exists $raw]} { error "no raw layout $raw" }
    gds maskhints yes
    gds read $raw
    load $cell
    select top cell

    # ports, numbered in the order of the netlist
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
        findlabel $name
        port make $index
        if {[port $name index] != $index} { error "no label $name to make port $index" }
        port $name class $class
        port $name use $use
        if {$name in {VGND VPWR}} { port $name shape abutment }
    }

    # abstract; the size comes from the prBoundary, read as FIXED_BBOX
    if {[catch {property FIXED_BBOX}]} { error "$raw has no prBoundary" }
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"

    foreach folder {mag gds lef} { file mkdir $build/$folder }
    gds nodatestamp yes
    gds write $build/gds/$cell.gds
    lef write $build/lef/$cell.lef

    # generator line ahead of the LEF header
    set handle [open $build/lef/$cell.lef]
    set text [read $handle]
    close $handle
    set handle [open $build/lef/$cell.lef w]
    puts -nonewline $handle "# $cell abstract, written by Magic from magic/cell.tcl\n$text"
    close $handle

    # save renames a cell to any path it is given, so it runs in the folder
    set root [pwd]
    cd $build/mag
    save $cell
    cd $root
    return [llength $ports]
}

if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "cell.tcl: set CELL to the cell name"
    exit 1
}
set build [expr {[info exists env(BUILD)] && $env(BUILD) ne "" ? $env(BUILD) : "build"}]
if {[catch {views $env(CELL) $build} result]} {
    puts stderr "cell.tcl: $env(CELL): $result"
    exit 1
}
puts "cell.tcl: $env(CELL) written with $result ports"
exit 0
