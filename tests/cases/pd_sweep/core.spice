* A macro's netlist in the form of build/lf/rajah_balun.spice, without a post-distortion instance
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
xcs    GCS GCAS OUTN BLD X VSS                  rb_cs
xmir   IREF VBN VBC VBS NP VDD VSS              rb_mirror_lf
.ends rajah_balun

.subckt rb_wires_lf X VSS
CW_X   X   VSS 20f
.ends rb_wires_lf
