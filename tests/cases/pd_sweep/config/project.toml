# Benches in the form of config/project.toml, for tests/test_pd_sweep.py
[spice]
options = "reltol=1e-4"

[[bench]]
name = "ac"
deck = "benches/ac.spice"

[[bench]]
name = "noise"
deck = "benches/noise.spice"

[[bench]]
name = "twotone"
deck = "benches/twotone.spice"

[[bench]]
name = "model"
command = "build/venv/bin/python benches/model.py"
