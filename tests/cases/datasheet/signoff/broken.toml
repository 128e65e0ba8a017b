include = "signoff/small.limits.toml"

[[spec]]
name = "gain_at_dc"
min = 60
unit = "dB"
