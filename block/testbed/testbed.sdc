# ---------------------------------------------------------------------------
# testbed.sdc   path bounds of the testbed, which has no clock
# ---------------------------------------------------------------------------

set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
set_max_delay 20 -from [all_inputs] -to [all_outputs]
