# Known-answer runs of the bench decks on hand-written fixtures (tests/test_benches.py).
# The decks are the real ones, unchanged; signoff drops each deck's own rajah_balun and
# uses the fixture named by `fixture` (a path: -D fixture=tests/cases/NAME.spice). The
# rig's reference source is an ideal 100 uA here (tests/cases/iref_ideal.spice); the rig's
# mixer loads stay, and tests/cases/known_load.toml replaces them too. No [[spec]] rows:
# the tests judge the printed figures, and no row asks for mismatch samples.
kind = "models"
kit = "sky130"

[vars]
fixture = "tests/cases/ac_lag.spice"

[models]
no_liberty = "a test configuration: it runs the benches' own arithmetic on ideal fixtures"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["rajah_balun"]
schematic = "$fixture"

[[cell]]
name = "rb_iref"
schematic = "tests/cases/iref_ideal.spice"

# As in signoff/rajah_balun.toml
[spice]
options = "reltol=1e-4"

[[bench]]
name = "ac"
deck = "benches/ac.spice"

[[bench]]
name = "noise"
deck = "benches/noise.spice"

[[bench]]
name = "sp"
deck = "benches/sp.spice"

[[bench]]
name = "tran"
deck = "benches/tran.spice"

[[bench]]
name = "twotone"
deck = "benches/twotone.spice"

[[bench]]
name = "startup"
deck = "benches/startup.spice"

[[bench]]
name = "p1db"
deck = "benches/p1db.spice"

[[bench]]
name = "iip2"
deck = "benches/iip2.spice"

# The operating point of the five signal-path devices, for tran's headroom
[[bench]]
name = "vdsat"
deck = "tests/cases/vdsat_probe.spice"

[[bench]]
name = "headroom"
deck = "benches/headroom.spice"
