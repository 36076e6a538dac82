# made-up limits file whose corner has no supply voltage
[[corner]]
name    = "tt_025C_1v80"
process = "tt"
temp    = 25
