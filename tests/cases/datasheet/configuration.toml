# datasheet results case: a configuration with the locked rows and one of its own
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "settle"
about = "settling from a code write"
figure = "function.settle_us"
max = 100
unit = "us"
