# Known-answer runs of the decks that scripts/pd_sweep.py writes (tests/test_pd_sweep.py),
# on hand-written fixtures (-D fixture=...). The decks themselves are written by the test
# into build/tests/pd_sweep-decks/ from benches/twotone.spice and benches/ac.spice. The
# rig's reference source is an ideal 100 uA, as in tests/cases/known.toml.
kind = "models"
kit = "sky130"

[vars]
fixture = "tests/cases/pd_sweep/twotone_split.spice"

[models]
no_liberty = "a test configuration: it runs the decks' own arithmetic on ideal fixtures"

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

[spice]
options = "reltol=1e-4"

[[bench]]
name = "twotone"
deck = "build/tests/pd_sweep-decks/twotone.spice"

[[bench]]
name = "ac"
deck = "build/tests/pd_sweep-decks/ac.spice"
