# made-up limits file with a fast corner and a copy of tt
[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.8
temp    = 25
params  = {vddl = 1.2}

[[corner]]
name    = "ff_n40C_1v95"
process = "ff"
vdd     = 1.95
temp    = -40
params  = {vddl = 1.32}
