* Known-answer stand-in for the rig's passive-mixer input (rb_mixer_in): a capacitor whose
* small-signal value depends on its DC voltage, C(V) = dq/dV = 100 fF (1 + V / 2.5 V), so
* that ac's c_load_ff shows at which V the deck biased its spare copy (150 fF at 1.25 V,
* 100 fF at 0 V). Built as q(V) = 100 fF x Y, Y = V + V^2/5: the capacitor's current,
* sensed by VQS, is copied into RF.
.subckt rb_mixer_in RF VSS
BQ  y VSS V = v(rf) + v(rf)*v(rf)/5
VQS y ys 0
CQ  ys VSS 100f
FQ  RF VSS VQS 1
.ends rb_mixer_in
