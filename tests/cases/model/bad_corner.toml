kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "sf_hot"
process = "sf"
vdd     = 1.2
temp    = 85
