* Known-answer stand-in for the rig's reference source (rb_iref): an ideal 100 uA from VDD
* into IREF, so that I(VDD) holds it once and tran's power is 1.8 V x (I + 100 uA) exactly.
.subckt rb_iref IREF VDD VSS
I0 VDD IREF 100u
.ends rb_iref
