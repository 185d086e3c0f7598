* RAJAH-BALUN-LF core: the balun LNA with local-feedback gm boosting, over the xschem leaves
*
* X drives the CG gate through C_F, so the CG's gm is boosted by 1 + A beta. Match and balance
* ask gm_CG (1 + A beta) + gmb_CG = alpha gm_CS / 2 = 1/Rs. OUTP carries I_CG and OUTN
* I_CS/2, so OUTP sits about 0.4 V above OUTN, and the mixer must be AC-coupled.

.subckt rajah_balun_lf IN OUTP OUTN IREF VDD VSS
xcg    IN GCG GCAS OUTP DCG VSS                 rb_cg_lf
xcs    GCS GCAS OUTN BLD X VSS                  rb_cs
xmir   IREF VBN VBC VBS NP VDD VSS              rb_mirror_lf
xbias  IN X VBN VBC VBS GCF GCG GCS GCAS VSS    rb_bias_lf
xpd    X NP VDD VSS                             rb_pd
xload  VDD OUTP OUTN BLD VSS                    rb_load
xwires IN GCS X DCG GCF GCG OUTP OUTN BLD VSS   rb_wires_lf
.ends rajah_balun_lf

* Estimated wire capacitance to the substrate, schematic view only, as rb_wires in the base
* macro. GCF and GCG are short straps from C_F through R_G to the CG gate.
.subckt rb_wires_lf IN GCS X DCG GCF GCG OUTP OUTN BLD VSS
CW_IN   IN   VSS 60f   $ pin strap to the CG source and C_c bottom plate
CW_GCS  GCS  VSS 15f   $ C_c top plate to the CS gate fingers
CW_X    X    VSS 20f   $ CS drain to the split cascodes and C_F's bottom plate
CW_DCG  DCG  VSS 8f    $ CG drain to its cascode, a third of the base's strap
CW_GCF  GCF  VSS 5f    $ C_F top plate to R_G
CW_GCG  GCG  VSS 8f    $ R_G to the CG gate fingers and R_B
CW_OUTP OUTP VSS 25f   $ output strap to R_L and the port
CW_OUTN OUTN VSS 25f   $ mirror image of OUTP
CW_BLD  BLD  VSS 25f   $ mirror image of OUTN
.ends rb_wires_lf
