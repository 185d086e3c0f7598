* RAJAH-BALUN sp bench: stability of the input-to-differential-output two-port, 10 MHz-10 GHz
*
* Ports: 1 on IN, 2 on OUTP, 3 on OUTN, 50 ohm each, each through a 1 uF block (0.016 ohm at
* 10 MHz) so that the ports carry no DC: a port source stamps 50 ohm at the operating point
* too, and would pull the outputs down. Port 1 is the source: SRC is left open, so the rig's
* Rs carries no current and port 1 sees the choke and the chip as the pin does. The mixer
* loads on OUTP, OUTN and BLD stay.
* Mixed mode, port 1 single-ended, ports 2 and 3 one differential port d (OUTP - OUTN):
*   S_d1 = (S21 - S31)/sqrt2, S_1d = (S12 - S13)/sqrt2, S_dd = (S22 - S23 - S32 + S33)/2
*   D = S11 S_dd - S_1d S_d1,  K = (1 - |S11|^2 - |S_dd|^2 + |D|^2) / (2 |S_1d S_d1|)

.include ../spice/rajah_balun.spice
.include ../build/xschem/rb_cg.spice
.include ../build/xschem/rb_cs.spice
.include ../build/xschem/rb_mirror.spice
.include ../build/xschem/rb_bias.spice
.include ../build/xschem/rb_load.spice
.include rig.spice

VDD vdd 0 {vdd}
xdut in outp outn iref vdd 0 rajah_balun
xrig src in outp outn iref vdd 0 rb_rig

VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
CB1 p1 in 1u
VP2 p2 0 dc 0 ac 1 portnum 2 z0 50
CB2 p2 outp 1u
VP3 p3 0 dc 0 ac 1 portnum 3 z0 50
CB3 p3 outn 1u

.control
set num_threads=1

op
let vout_dc = v(outp)
print vout_dc

sp dec 50 10e6 10e9
let s11 = S_1_1
let sd1 = (S_2_1 - S_3_1)/sqrt(2)
let s1d = (S_1_2 - S_1_3)/sqrt(2)
let sdd = (S_2_2 - S_2_3 - S_3_2 + S_3_3)/2
let dd = s11*sdd - s1d*sd1
let k_v = (1 - abs(s11)^2 - abs(sdd)^2 + abs(dd)^2)/(2*abs(s1d*sd1))
let k_min = vecmin(k_v)
let delta_max = vecmax(abs(dd))
print k_min delta_max

* Reverse isolation over the band, differential port to port 1
sp lin 111 100e6 1.2e9
let s12_v = db((S_1_2 - S_1_3)/sqrt(2))
let s12_db = vecmax(s12_v)
print s12_db

sp lin 1 1e9 1e9
let s21d_db = db((S_2_1 - S_3_1)/sqrt(2))
print s21d_db
.endc
.end
