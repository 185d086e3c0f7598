# Known-answer runs of benches/loop.spice (tests/test_loop.py). The deck is the real one,
# unchanged; signoff drops the deck's own rajah_balun and uses the fixture named by
# `fixture` (a path: -D fixture=tests/cases/NAME.spice). The rig stays as it is, but for
# its reference source, an ideal 100 uA (tests/cases/iref_ideal.spice).
kind = "models"
kit = "sky130"

[vars]
fixture = "tests/cases/loop_one_pole.spice"

[models]
no_liberty = "a test configuration: it runs the loop bench's own arithmetic on ideal fixtures"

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

# As in signoff/rajah_balun_lf.toml
[spice]
options = "reltol=1e-4"

[[bench]]
name = "loop"
deck = "benches/loop.spice"
