[[spec]]
name = "spread"
figure = "pump.spread_ps"
max = 6
unit = "ps"

[[spec]]
name = "floor"
figure = "div2.f_ghz"
min = 6.2
unit = "GHz"

[[spec]]
name = "window"
figure = "iqbuf.duty_pct"
min = 0.5
max = 3
unit = "%"

[[spec]]
name = "absent"
figure = "flow.route_violations"
max = 0
