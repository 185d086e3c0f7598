# Limits in the form of signoff/rajah_balun_lf.limits.toml, for tests/test_pd_sweep.py
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
