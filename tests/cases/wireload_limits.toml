# Wire-load test limits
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
params = { rscale = 1.2, cscale = 1.1, rload = 1.3, cwire = 2.5e-16, vt_sigma = 0.020 }

[[spec]]
name = "coverage_low"
figure = "ring.fmin_ghz"
max = 5.0
unit = "GHz"

[[spec]]
name = "band_overlap"
figure = "ring.overlap_pct"
min = 5.0
unit = "%"

[[spec]]
name = "divider"
figure = "divider.ratios_correct"
min = 13
corners = ["ss"]
