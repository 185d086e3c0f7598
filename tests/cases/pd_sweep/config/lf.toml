# A configuration in the form of signoff/rajah_balun_lf.toml, for tests/test_pd_sweep.py
include = ["tests/cases/pd_sweep/config/lf.limits.toml", "tests/cases/pd_sweep/config/project.toml"]

[[cell]]
name = "rajah_balun"
schematic = "build/lf/rajah_balun.spice"

[library]
cells = ["rb_cs", "rb_pd"]
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "loop"
deck = "benches/loop.spice"
