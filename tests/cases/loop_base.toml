# benches/loop.spice on the base macro (tests/test_loop.py): spice/rajah_balun.spice over
# its xschem leaves, whose CG gate is bypassed and which has no GCF. The bench must stop
# with an error there.
kind = "models"
kit = "sky130"

[models]
no_liberty = "a test configuration: it runs the loop bench on a macro without the loop"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[cell]]
name = "rajah_balun"
schematic = "spice/rajah_balun.spice"

[library]
cells = ["rb_cg", "rb_cs", "rb_mirror", "rb_bias", "rb_load"]
schematic = "build/xschem/{cell}.spice"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "loop"
deck = "benches/loop.spice"
