# ---------------------------------------------------------------------------
# lsh_column.tcl   lsh cells fixed in one column from the bottom row
# ---------------------------------------------------------------------------
#
# Stacked lsh cells join their VDDL pins into one met2 strap by abutment,
# so every lsh cell takes the same x in consecutive rows, clear of taps.

set block [ord::get_db_block]
set shifters {}
foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] eq "lsh_1" } {
        lappend shifters $inst
    }
}
set shifters [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $shifters]
if { [llength $shifters] == 0 } {
    utl::error FLW 900 "lsh_column: the block holds no lsh_1"
}

set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
if { [llength $rows] < [llength $shifters] } {
    utl::error FLW 901 "lsh_column: [llength $shifters] lsh cells need as many rows, the core has [llength $rows]"
}

set master [[lindex $shifters 0] getMaster]
set width [$master getWidth]
set site [[[lindex $rows 0] getSite] getWidth]
set left [[[lindex $rows 0] getBBox] xMin]
set right [[[lindex $rows 0] getBBox] xMax]

# overlap of a span with any instance placed in a row
proc taken { block row x0 x1 } {
    set box [$row getBBox]
    foreach inst [$block getInsts] {
        if { ![$inst isPlaced] } { continue }
        set other [$inst getBBox]
        if { [$other yMin] >= [$box yMax] || [$other yMax] <= [$box yMin] } { continue }
        if { [$other xMin] < $x1 && [$other xMax] > $x0 } { return 1 }
    }
    return 0
}

set column -1
for { set x $left } { $x + $width <= $right } { incr x $site } {
    set clear 1
    for { set index 0 } { $index < [llength $shifters] } { incr index } {
        if { [taken $block [lindex $rows $index] $x [expr {$x + $width}]] } {
            set clear 0
            break
        }
    }
    if { $clear } {
        set column $x
        break
    }
}
if { $column < 0 } {
    utl::error FLW 902 "lsh_column: no column of [llength $shifters] rows is clear of taps"
}

for { set index 0 } { $index < [llength $shifters] } { incr index } {
    set inst [lindex $shifters $index]
    set row [lindex $rows $index]
    $inst setOrient [$row getOrient]
    $inst setLocation $column [[$row getBBox] yMin]
    $inst setPlacementStatus LOCKED
}
puts "lsh_column: [llength $shifters] lsh_1 fixed at x [expr {$column / 1000.0}] um in rows 0 to [expr {[llength $shifters] - 1}]"
