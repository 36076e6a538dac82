# ---------------------------------------------------------------------------
# ss_ctrl.sdc   path bounds of the SS controller, which has no clock
# ---------------------------------------------------------------------------

set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# slp drives the sleep inputs of a pipeline's gates
set_load 0.05 [get_ports {slp[*]}]

set_max_delay 5 -from [all_inputs] -to [all_outputs]
