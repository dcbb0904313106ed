# A small channel configuration for the datasheet tests: three corners, a few rows.
kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "gain_max"
figure = "ac.gain_max_db"
min = 6
unit = "dB"

[[spec]]
name = "phase_rms"
figure = "ac.phase_rms_deg"
max = 4
unit = "deg"

[[spec]]
name = "phase_rms_mismatch"
figure = "ac.phase_rms_deg"
max = 4
samples = 3
unit = "deg"

[[spec]]
name = "idd"
figure = "powerup.idd_ma"
max = 11
unit = "mA"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "phase_rms_stretch"
figure = "ac.phase_rms_deg"
max = 2
stretch = true
unit = "deg"

[[spec]]
name = "model"
figure = "model.gain_err_db"
max = 0.5
unit = "dB"
