include = "signoff/limits.toml"

[[spec]]
name = "gain"
figure = "vtc.gain_mv_per_ps"
min = 1.6
max = 2.2
unit = "mV/ps"
