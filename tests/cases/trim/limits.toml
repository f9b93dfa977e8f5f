# ============================================================================
# limits.toml                     Stand-in specification: five corners
# ============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27
res     = "typ"
cap     = "typ"

[[corner]]
name    = "tt_cold"
process = "tt"
vdd     = 1.2
temp    = -40
res     = "typ"
cap     = "typ"

[[corner]]
name    = "tt_hot"
process = "tt"
vdd     = 1.2
temp    = 85
res     = "typ"
cap     = "typ"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.2
temp    = -40
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.2
temp    = 85
res     = "wcs"
cap     = "wcs"

[[spec]]
name    = "residue_error"
figure  = "conversion.error_mv"
max     = 2.0
samples = 2
