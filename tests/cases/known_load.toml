# tests/cases/known.toml with the rig's passive-mixer input (rb_mixer_in, on OUTP, OUTN,
# BLD and the ac deck's spare copy) replaced by the fixture named by `mixer` (a path).
include = "tests/cases/known.toml"

[vars]
mixer = "tests/cases/mixer_cv.spice"

[[cell]]
name = "rb_mixer_in"
schematic = "$mixer"
