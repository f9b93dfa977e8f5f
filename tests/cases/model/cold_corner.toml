kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt_arctic"
process = "tt"
vdd     = 1.2
temp    = -55.1
