# ---------------------------------------------------------------------------
# pdn.tcl   power grid of the library's blocks
# ---------------------------------------------------------------------------
#
# pdngen skips a frozen instance and leaves its supplies unconnected, so
# the instances are thawed here and frozen again in vddl.tcl.

unset_dont_touch [get_cells *]

# ---------------------------------------------------------------- global connections
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
add_global_connection -net VDDL -inst_pattern {.*} -pin_pattern {^VDDL$} -power
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND

# ---------------------------------------------------------------- met4 straps clear of the VDDL column
# A met4 stripe over the lsh column would drop its via stack onto the VDDL
# strap, so the stripe pair is shifted until neither stripe covers it.
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set width [expr {round(0.80 * $dbu)}]
set spacing [expr {round(1.60 * $dbu)}]
set pitch [expr {round(9.60 * $dbu)}]
set margin [expr {round(0.40 * $dbu)}]

set straps {}
foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] ne "lsh_1" } { continue }
    foreach iterm [$inst getITerms] {
        if { [[$iterm getMTerm] getName] ne "VDDL" } { continue }
        set box [$iterm getBBox]
        lappend straps [list [expr {[$box xMin] - $margin}] [expr {[$box xMax] + $margin}]]
    }
}

proc clear_of { straps x0 x1 } {
    foreach span $straps {
        if { $x0 < [lindex $span 1] && $x1 > [lindex $span 0] } { return 0 }
    }
    return 1
}

set offset -1
for { set trial [expr {round(1.0 * $dbu)}] } { $trial < $pitch } { incr trial [expr {round(0.48 * $dbu)}] } {
    set good 1
    # the offset and the spacing place stripe centres
    for { set x [expr {[$core xMin] + $trial}] } { $x < [$core xMax] } { incr x $pitch } {
        foreach centre [list $x [expr {$x + $width + $spacing}]] {
            set half [expr {$width / 2}]
            if { ![clear_of $straps [expr {$centre - $half}] [expr {$centre + $half}]] } { set good 0 }
        }
    }
    if { $good } {
        set offset $trial
        break
    }
}
if { $offset < 0 } {
    utl::error FLW 910 "pdn: no met4 stripe offset keeps clear of the VDDL straps"
}

# ---------------------------------------------------------------- grid
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width [expr {$width / double($dbu)}] \
    -spacing [expr {$spacing / double($dbu)}] -pitch [expr {$pitch / double($dbu)}] \
    -offset [expr {$offset / double($dbu)}] -extend_to_core_ring
add_pdn_connect -grid grid -layers {met1 met4}
puts "pdn: met4 stripes at offset [expr {$offset / double($dbu)}] um, pitch [expr {$pitch / double($dbu)}] um"
