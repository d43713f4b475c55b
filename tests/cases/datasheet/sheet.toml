# tiny configuration for tests/test_datasheet.py
include = "sheet.limits.toml"

[[spec]]
name = "gm_copy"
figure = "miota_phase.copy_phase_deg"
min = -0.3
max = 0.3
unit = "deg"
about = "own row with a unit"

[[spec]]
name = "decode"
figure = "trim_dec.decode_errors"
max = 0
about = "own row without a unit, left out of the sheet"

[[spec]]
name = "wander"
figure = "osc.f_khz"
max = 0.02
unit = "%"
about = "own row judged on a statistic over the samples"
samples = 10
statistic = "sigma/mean"
stretch = true
