# The headroom deck's known-answer runs (tests/test_benches.py): tests/cases/known.toml with
# a probe of the lvt fixtures' operating points. The deck reads M_CG and M_L as
# nfet_01v8_lvt, so its fixtures are tests/cases/headroom_*.spice.
include = "tests/cases/known.toml"

[[bench]]
name = "headroom_probe"
deck = "tests/cases/headroom_probe.spice"
