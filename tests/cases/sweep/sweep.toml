# sweep table test: the sweep adds a row
include = ["tests/cases/sweep/base.toml"]

[[spec]]
name = "span"
figure = "array.span"
min = 10
