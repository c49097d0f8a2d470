# Configuration of the datasheet table tests
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "step_error_mismatch"
figure = "ac.step_error_db"
max = 0.5
unit = "dB"
samples = 3

[[spec]]
name = "quad_voltage"
figure = "p1db.quad_vmax_v"
max = 1.95
unit = "V"
stretch = true
