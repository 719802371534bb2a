include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "vcm"
figure = "bias.vcm_error_mv"
min = -15
max = 15
unit = "mV"
about = "VCM against its design value"

[[spec]]
name = "headroom"
figure = "swing.m3_min_pct"
min = 20
unit = "%"
stretch = true
about = "least class-A current"

[[spec]]
name = "spread"
figure = "trim.fc_error_pct"
max = 1
unit = "%"
samples = 3
statistic = "sigma"
corners = ["typical", "slow", "fast"]
about = "spread of the trimmed cutoff"
