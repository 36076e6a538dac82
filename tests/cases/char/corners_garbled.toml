# made-up limits file with an unclosed table
[[corner]]
name    = "tt_025C_1v80"
params  = {vddl = 1.2
