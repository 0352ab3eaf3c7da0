# limits of the wire-table tests, in the form of the sign-off configuration
[[spec]]
name   = "spur"
figure = "loop.spur_dbc"
max    = -35
unit   = "dBc"

[[spec]]
name   = "duty_low"
figure = "blocks.duty_min_pct"
min    = 45
unit   = "%"

[[spec]]
name    = "spur_stretch"
figure  = "loop.spur_dbc"
max     = -41
stretch = true

[[spec]]
name   = "logic_bench"
figure = "logic.failures"
max    = 0
