# The drawn core's bench for the datasheet tests.
include = "signoff/gibat_vga.limits.toml"

[library]
cells = ["gibat_vga"]
layout = "build/gds/{cell}.gds"
schematic = "spice/{cell}.spice"
parasitics = "c"

[[bench]]
name = "core"
deck = "benches/core.sp"
