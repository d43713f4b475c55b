# tiny locked limits for tests/test_datasheet.py
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.7
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.9
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "rising"
figure = "osc.f_khz"
min = 46.5
max = 53.5
unit = "kHz"
about = "lowest at ss_cold, highest at ff_hot"

[[spec]]
name = "falling"
figure = "tuning.step_max_pct"
max = 3
unit = "%"
about = "highest at ss_cold, lowest at ff_hot"

[[spec]]
name = "spread"
figure = "bias.settle_us"
max = 200
unit = "us"
about = "typical is the corner alone, not a point or a sample"

[[spec]]
name = "agreement"
figure = "model.freq_err_pct"
min = -2
max = 2
unit = "%"
about = "pending, no value"
