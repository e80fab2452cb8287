[[spec]]
name = "overlap"
figure = "pump.pfd_overlap_ps"
min = 150
max = 250
unit = "ps"

[[spec]]
name = "offset"
figure = "pump.static_phase_error_ps"
max = 25
unit = "ps"
samples = 8
corners = ["tt", "slow", "fast"]
