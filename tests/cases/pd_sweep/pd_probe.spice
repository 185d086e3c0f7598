* Known-answer stand-in for the post-distortion leaf in the ac deck that scripts/pd_sweep.py
* writes: M_A diode-connected on an ideal 40 uA, so the deck's pd_ma_ua must read 40.
* tests/test_pd_sweep.py adds it, as instance xpd, to the elements of tests/cases/ac_lag.spice.
.subckt pd_probe VDD VSS
IA  VDD NA 40u
XMA NA NA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.16 W=96 nf=16
.ends pd_probe
