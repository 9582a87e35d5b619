# Rows for the wire-load report's tests, with made-up figures in the csv files beside.
[[spec]]
name = "band_low"
figure = "dco.reach_low_ghz"
max = 3.2
unit = "GHz"

[[spec]]
name = "band_high"
figure = "dco.reach_high_ghz"
min = 4.8
unit = "GHz"

[[spec]]
name = "duty_cycle"
figure = "buffer.duty_pct"
min = 45
max = 55
unit = "%"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 4
stretch = true

[[spec]]
name = "power"
figure = "power.total_mw"
max = 30
