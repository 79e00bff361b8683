# Two corners and four rows with known margins, for tests/test_datasheet.py
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, rload = 1.0, cwire = 1.5e-16, vt_sigma = 0.020 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.2, cscale = 1.1, rload = 1.3, cwire = 1.5e-16, vt_sigma = 0.020 }

[[spec]]
name = "coverage_low"
figure = "ring.fmin_ghz"
max = 5.0
unit = "GHz"

[[spec]]
name = "coverage_high"
figure = "ring.fmax_ghz"
min = 8.0
unit = "GHz"

[[spec]]
name = "jitter"
figure = "model.rj_ps"
max = 4
unit = "ps"

[[spec]]
name = "jitter_stretch"
figure = "model.rj_ps"
max = 3
unit = "ps"
stretch = true

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
