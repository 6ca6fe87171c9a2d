# rows for tests/test_results.py (written here)
[[spec]]
name = "noise_x12"
max = 150
unit = "uV rms"

[[spec]]
name = "settle_x12"
max = 1.5
unit = "us"

[[spec]]
name = "pm_az"
min = 60
unit = "deg"

[[spec]]
name = "noise_x12_typ"
max = 80
unit = "uV rms"
stretch = true
corners = ["tt"]

[[spec]]
name = "vaz"
unit = "mV"
stretch = true
