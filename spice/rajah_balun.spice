* RAJAH-BALUN core: wideband noise-cancelling balun LNA, SKY130, 1.8 V devices.
* Hand-written level above the five xschem leaves (netlisted by `make` into build/xschem/).
*
*   IN    single-ended RF input pin (50 ohm source; off-chip 470 nH choke to VSS)
*   OUTP  CG output, in phase with IN        OUTN  CS output, inverted
*   IREF  100 uA reference current in        VDD, VSS  1.71-1.89 V supply
*
* Balance (CG matched, split CS):  alpha * gm_CS / 2 = (gm + gmb)_CG = 1/Rs,
* alpha = C_c / (C_c + C_in,CS).  M_CS's current splits equally between M_L (to OUTN)
* and M_B (to BLD, a third equal R_L), so both outputs carry equal loads.

.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
xcg    IN GCG GCAS OUTP DCG VSS        rb_cg
xcs    GCS GCAS OUTN BLD X VSS         rb_cs
xmir   IREF VBN VBC VBS VDD VSS        rb_mirror
xbias  IN VBN VBC VBS GCG GCS GCAS VSS rb_bias
xload  VDD OUTP OUTN BLD VSS           rb_load
xwires IN GCS X DCG OUTP OUTN BLD VSS  rb_wires
.ends rajah_balun

* Estimated wire capacitance to the substrate, schematic view only: the core's only ideal
* elements, removed when the core is drawn (extraction then gives the real ones).
* OUTP, OUTN and BLD are drawn as mirror images, so they carry equal estimates.
.subckt rb_wires IN GCS X DCG OUTP OUTN BLD VSS
CW_IN   IN   VSS 60f   $ pin strap to the CG source and C_c bottom plate
CW_GCS  GCS  VSS 15f   $ C_c top plate to the CS gate fingers
CW_X    X    VSS 15f   $ CS drain to the two split-cascode sources
CW_DCG  DCG  VSS 15f   $ CG drain to its cascode source
CW_OUTP OUTP VSS 25f   $ output strap to R_L and the port
CW_OUTN OUTN VSS 25f   $ mirror image of OUTP
CW_BLD  BLD  VSS 25f   $ mirror image of OUTN
.ends rb_wires
