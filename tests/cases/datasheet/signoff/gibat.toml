# The channel's benches for the datasheet tests.
include = "signoff/gibat.limits.toml"

[library]
cells = ["gibat_att", "gibat_vga", "gibat_out", "gibat_sf", "gibat_bias"]
schematic = "spice/{cell}.spice"
bench = "ac"
reason = "test case"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "p1db"
command = "python3 benches/p1db.py"
cell = ["gibat_att", "gibat_vga", "gibat_out", "gibat_sf", "gibat_bias"]

[[bench]]
name = "bias_loop"
command = "python3 benches/bias_loop.py"
cell = ["gibat_bias"]

[[bench]]
name = "flat_loop"
command = "python3 benches/flat_loop.py"
cell = ["gibat_att", "gibat_vga", "gibat_out", "gibat_sf", "gibat_bias"]

[[bench]]
name = "powerup"
deck = "benches/powerup.sp"

[[bench]]
name = "func_all"
command = "python3 benches/func.py func_all"
cell = ["gibat_att", "gibat_vga", "gibat_out", "gibat_sf", "gibat_bias"]

[[bench]]
name = "func"
command = "python3 benches/func.py func"
cell = ["gibat_att", "gibat_vga", "gibat_out", "gibat_sf", "gibat_bias"]

[[bench]]
name = "wake"
command = "python3 benches/wake.py"
cell = ["gibat_att", "gibat_vga", "gibat_out", "gibat_sf", "gibat_bias"]

[[bench]]
name = "trim"
command = "python3 benches/trim.py"
cell = ["gibat_att", "gibat_vga", "gibat_out", "gibat_sf", "gibat_bias"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["gibat_att", "gibat_vga", "gibat_out", "gibat_sf", "gibat_bias"]

[[bench]]
name = "model_drive"
command = "python3 benches/model.py drive"
cell = ["gibat_att", "gibat_vga", "gibat_out", "gibat_sf", "gibat_bias"]

[[spec]]
name = "bias_loop_pm"
figure = "bias_loop.pm_deg"
min = 60
unit = "deg"

[[cell]]
name = "gibat_vga"
layout = "build/gds/gibat_vga.gds"
parasitics = "c"
