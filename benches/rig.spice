* RAJAH-BALUN bench rig: what surrounds the core on every bench.
* Include after the core; instantiate `xrig` once in a deck, beside `xdut ... rajah_balun`:
*    xrig src in outp outn iref vdd 0 rb_rig
* (the deck drives SRC; rb_rig holds Rs, the choke, the reference current and the mixer
* loads on the two outputs; the macro's inner nodes, BLD among them, carry no load)
* Bench parameters (override with .param in the deck before use):
*   dcr  choke DC resistance (ohm), default 2
.param dcr=2

* Passive-mixer input on one node: two nfet_01v8 switches (I and Q) held off, gate at
* VSS, with junction areas; two switches of W = 150 um each give 149 fF at 1.25 V and 1 GHz
* (tt); the ac bench prints c_load_ff at the operating V(OUTN) of each corner (138-163 fF).
.subckt rb_mixer_in RF VSS
XSWI RF VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 nrd=0.001933 nrs=0.001933 sa=0 sb=0 sd=0
XSWQ RF VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=150 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28 nrd=0.001933 nrs=0.001933 sa=0 sb=0 sd=0
.ends rb_mixer_in

* Reference current: a pfet_01v8 mirror off VDD, as a reference block on the chip would feed
* IREF. The ideal 100 uA is drawn from the diode, which hangs from its own copy of the supply
* (EVC), so I(VDD) carries the core and the copy's 100 uA into IREF once. The copy leaves
* saturation when V(IREF) comes within about 0.2 V of VDD, and then starves the whole bias.
* The known-answer tests replace this cell by an ideal 100 uA.
.subckt rb_iref IREF VDD VSS
EVC  VDDC VSS VDD VSS 1
I0   NG VSS 100u
XMD  NG NG VDDC VDDC sky130_fd_pr__pfet_01v8 L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
XMO  IREF NG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
.ends rb_iref

* Source, choke and reference around the DUT.
*   SRC: source EMF node (the deck drives it, DC 0); Rs = 50 ohm. temp=16.85 asks for 290 K,
*   but ngspice-45 with signoff's ngbehavior=hsa makes this resistor's noise that of 317 K at
*   every corner (seen in the noise deck's check line); the noise deck therefore removes Rs's
*   own noise and refers F to T0 = 290 K itself, whatever Rs is simulated at.
*   Choke: 470 nH, DCR {dcr} in series, 8.86 kohm across it (Q = 30 at 100 MHz).
*   IREF: from rb_iref above.
.subckt rb_rig SRC IN OUTP OUTN IREF VDD VSS
RS    SRC IN 50 temp=16.85
LCH   IN LCHX 470n
RDCR  LCHX VSS {dcr}
RP    IN VSS 8.86k
XIREF IREF VDD VSS rb_iref
XMOP  OUTP VSS rb_mixer_in
XMON  OUTN VSS rb_mixer_in
.ends rb_rig
