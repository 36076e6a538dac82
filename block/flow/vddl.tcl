# ---------------------------------------------------------------------------
# vddl.tcl   VDDL strap from the lsh column to a block pin
# ---------------------------------------------------------------------------
#
# pdngen does not connect to the cells' met2 VDDL pins, so the strap from
# the bottom of the column to a met2 pin on the die's lower edge is a
# special wire drawn here.

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set met2 [$tech findLayer met2]
set net [$block findNet VDDL]
if { $net == "NULL" } {
    utl::error FLW 920 "vddl: the block has no VDDL net"
}

set pins {}
foreach iterm [$net getITerms] {
    lappend pins [$iterm getBBox]
}
if { [llength $pins] == 0 } {
    utl::error FLW 921 "vddl: no cell pin is on VDDL"
}
set x0 [[lindex $pins 0] xMin]
set x1 [[lindex $pins 0] xMax]
set bottom [[lindex $pins 0] yMin]
foreach box $pins {
    if { [$box xMin] != $x0 || [$box xMax] != $x1 } {
        utl::error FLW 922 "vddl: the VDDL pins are not in one column"
    }
    set bottom [expr {min($bottom, [$box yMin])}]
}

set wire [odb::dbSWire_create $net ROUTED]
odb::dbSBox_create $wire $met2 $x0 0 $x1 $bottom STRIPE

set term [$block findBTerm VDDL]
if { $term == "NULL" } {
    set term [odb::dbBTerm_create $net VDDL]
}
$term setIoType INOUT
$term setSigType POWER
$term setSpecial
set pin [odb::dbBPin_create $term]
odb::dbBox_create $pin $met2 $x0 0 $x1 [expr {$x1 - $x0}]
$pin setPlacementStatus LOCKED

set_dont_touch [get_cells *]
puts "vddl: strap at x [expr {$x0 / 1000.0}] to [expr {$x1 / 1000.0}] um from the die edge to y [expr {$bottom / 1000.0}] um"
