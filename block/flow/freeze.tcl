# ---------------------------------------------------------------------------
# freeze.tcl   every instance and net kept as the netlist has it
# ---------------------------------------------------------------------------

set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
puts "freeze: [llength [get_cells *]] instances and [llength [get_nets *]] nets set dont_touch"
