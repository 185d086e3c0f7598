* Model bench case: the capacitors of an extracted core
* Expected branches: GCS-X 5 fF (two capacitors, one written each way round), OUTP to
* ground 8 fF (7 fF to xmir_np, which the model does not carry, and 1 fF to VSS), IN to
* ground 4 fF (VDD is AC ground), DCG-OUTN -2 aF; the capacitor between xmir_np and
* xmir_vbr joins two nets that both count as ground and is dropped.
.subckt rajah_balun IN OUTP OUTN IREF VDD VSS
X0 x gcs VSS VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.3 as=0.9 ps=6.3 w=6 l=0.18
Cw0 gcs x 3e-15
Cw1 x gcs 2f
Cw2 OUTP xmir_np 7e-15
Cw3 OUTP VSS 1e-15
Cw4 xmir_np xmir_vbr 9e-15
Cw5 IN VDD 4e-15
Cw6 dcg OUTN -2e-18
.ends rajah_balun
