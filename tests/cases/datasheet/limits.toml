# Limits of the datasheet table tests, three corners
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.7
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.9
temp = 85

[[spec]]
name = "gain_range"
figure = "ac.gain_range_db"
min = 8
unit = "dB"

[[spec]]
name = "max_gain"
figure = "ac.max_gain_db"
min = 8
unit = "dB"

[[spec]]
name = "phase_variation"
figure = "ac.phase_var_deg"
max = 3
unit = "deg"

[[spec]]
name = "step_error"
figure = "ac.step_error_db"
max = 0.5
unit = "dB"

[[spec]]
name = "range_step"
figure = "ac.range_step_db"
min = 5
max = 7
unit = "dB"

[[spec]]
name = "ip1db"
figure = "p1db.ip1db_dbm"
min = -15
unit = "dBm"

[[spec]]
name = "power"
figure = "tran.power_mw"
max = 9
unit = "mW"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.phase_var_error_deg"
max = 1
unit = "deg"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 10
unit = "dB"
stretch = true

[[spec]]
name = "phase_variation_typical"
figure = "ac.phase_var_deg"
max = 1
unit = "deg"
corners = ["tt"]
stretch = true
