# made-up limits file whose tt corner differs only in VDDL
[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.8
temp    = 25
params  = {vddl = 1.25}
