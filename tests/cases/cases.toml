# Configuration of the results table cases

include = "tests/cases/cases.limits.toml"

[[spec]]
name = "vout"
figure = "regulate.vout_v"
min = 1.176
max = 1.224
