* The same with an instance of rb_pd of another name
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
xcs    GCS GCAS OUTN BLD X VSS                  rb_cs
xpost  X NP VDD VSS                             rb_pd
xmir   IREF VBN VBC VBS NP VDD VSS              rb_mirror_lf
.ends rajah_balun
