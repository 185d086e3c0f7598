* Known-answer stand-in for the rig's passive-mixer input (rb_mixer_in): nothing, so that
* the sp deck's ports see only the fixture.
.subckt rb_mixer_in RF VSS
.ends rb_mixer_in
