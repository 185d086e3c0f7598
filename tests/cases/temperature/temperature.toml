# Two temperatures for each process: typical at -40 C here and at 27 C in the included
# file, slow at both here. ss_p27_rlow and tt_lowvdd must be passed over.
include = "tests/cases/temperature/limits.toml"

[[corner]]
name = "tt_m40"
process = "tt"
vdd = 1.8
temp = -40

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 1.71
temp = -40

[[corner]]
name = "ss_p27"
process = "ss"
vdd = 1.71
temp = 27

[[corner]]
name = "ss_p27_rlow"
process = "ss"
vdd = 1.71
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "tt_lowvdd"
process = "tt"
vdd = 1.71
temp = -40
