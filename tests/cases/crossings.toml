# ============================================================================
# crossings.toml   two crossings and four rows for the crossing tests
# ============================================================================

kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "test input of gimlet/crossings.py"

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 2.4
temp    = 85
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = {vref = 1.2}

[[corner]]
name    = "fast_cold"
process = "ff"
vdd     = 3.6
temp    = -40
params  = {vref = 1.2}

[[cell]]
name      = "core"
schematic = ["build/netlist/lna.spice", "build/netlist/mixer.spice", "netlist/core.spice"]
layout    = "build/layout/core.gds"
bench     = "receive"
reason    = "test input"

[[cell]]
name      = "regulator"
schematic = "build/netlist/regulator.spice"
layout    = "build/layout/regulator.gds"
bench     = "receive"
reason    = "test input"

[[bench]]
name = "receive"
deck = "benches/receive.sp"

[[bench]]
name = "lna_sparam"
deck = "benches/lna_sparam.sp"

[[bench]]
name = "ldo_loop"
deck = "benches/ldo_loop.sp"

[[spec]]
name   = "regulator_pm_full"
figure = "ldo_loop.pm_full_deg"
min    = 55.0
unit   = "deg"
about  = "Regulator loop phase margin at full load"

[[spec]]
name   = "conversion_gain"
figure = "receive.gain_db"
min    = 22.0
unit   = "dB"
about  = "Conversion gain"

[[spec]]
name   = "s11"
figure = "lna_sparam.s11_db"
max    = -9.0
unit   = "dB"
about  = "Input reflection"

[[spec]]
name    = "image_rejection"
figure  = "lna_sparam.image_rejection_db"
min     = 6.0
unit    = "dB"
about   = "Image rejection"
stretch = true
