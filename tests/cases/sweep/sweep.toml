# sweep table test: the sweep adds a row
include = ["tests/cases/sweep/base.toml"]

[[spec]]
name = "span"
figure = "array.span"
min = 10

[[spec]]
name = "ripple"
figure = "ac.ripple_db"
max = 0.5
unit = "dB"
corners = ["tt"]

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = -1
max = 1
unit = "dB"
samples = 10
