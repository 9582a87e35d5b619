include = "signoff/mystic_tick.limits.toml"

[[spec]]
name = "duty_cycle"
figure = "buffer.duty_pct"
min = 45
max = 55
unit = "%"
