# Rows of the crossings cases

[[spec]]
name = "pfd_reset_pulse"
figure = "pfd.min_pulse_ps"
min = 150
max = 300
unit = "ps"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 0.75
max = 1.25
unit = "MHz"

[[spec]]
name = "bandwidth_tight"
figure = "model.bw_mhz"
min = 0.88
max = 1.12
unit = "MHz"
stretch = true

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 2.0
unit = "ps"
corners = ["tt"]
reason = "the specification sets the random jitter estimate at the typical corner"

[[spec]]
name = "vwin_threshold"
figure = "vwin.threshold_error_mv"
max = 10
unit = "mV"

[[spec]]
name = "div2_at_top"
figure = "div2.count_error"
max = 0
unit = "cycles"
