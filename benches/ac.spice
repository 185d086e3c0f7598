* RAJAH-BALUN ac bench: gain, phase error, imbalance and S11 over 0.1-1.2 GHz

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
VSRC src 0 dc 0 ac 1

* Spare mixer input, isolated from the LNA: VCL holds it at the operating V(OUTN) (set
* below from the operating point) and drives it with 1 V ac; C = -Im I(VCL) / (2 pi f).
VCL cl 0 dc 0 ac 1
xcl cl 0 rb_mixer_in

* Test currents for the node capacitances, off until their own run
ICP 0 outp dc 0 ac 0
ICN 0 outn dc 0 ac 0
ICB 0 xdut.bld dc 0 ac 0

.control
set num_threads=1

op
let vout_dc = v(outp)
let voutn_dc = v(outn)
* ICB is wired to xdut.bld; a core without that node leaves a new, floating top-level node
* of the name, held near 0 V by gmin, and no figure may come out then. The core's BLD hangs
* from VDD through R_L (about 1.2 V at tt), so V(xdut.bld) under a quarter of VDD stops the
* run with an error.
if v(xdut.bld) lt 0.25*v(vdd)
  echo "Error: V(xdut.bld) is under a quarter of VDD: BLD is not the core's bleed node"
  let bld_outn_mv = bld_is_not_the_core_node
end
let bld_outn_mv = 1000*(v(xdut.bld) - v(outn))
* IREF feeds a diode-connected device, so it sits at a gate voltage. Near 0 V it is shorted
* or open, and above VDD no source from VDD can hold it: no margin may come out then.
if (v(iref) lt 0.1) | (v(iref) gt v(vdd) + 0.1)
  echo "Error: V(IREF) is not a diode's gate voltage: the reference input is shorted or open"
  let viref_margin_v = iref_is_not_fed
end
let vout_diff_mv = 1000*(v(outp) - v(outn))
let viref_margin_v = v(vdd) - v(iref)
print vout_dc voutn_dc vout_diff_mv viref_margin_v bld_outn_mv
alter vcl dc = voutn_dc

* The band itself, 10 MHz steps, both edges included.
ac lin 111 100e6 1.2e9
let rout = v(outp)/v(outn)
let gain_v = db((v(outp) - v(outn))/v(in))
let phase_v = 180 - abs(ph(rout))*180/pi
let imb_v = abs(db(rout))
let s11_v = db(2*v(in)/v(src) - 1)
let gain_db = vecmin(gain_v)
let phase_error_deg = vecmax(phase_v)
let imbalance_db = vecmax(imb_v)
let s11_db = vecmax(s11_v)
print gain_db phase_error_deg imbalance_db s11_db

* The band's curves, for the datasheet: frequency, gain, signed imbalance (OUTP over OUTN),
* phase error and S11, one row a point, in the run folder.
let imb_signed_v = db(rout)
set wr_singlescale
set wr_vecnames
wrdata ac_band.txt gain_v imb_signed_v phase_v s11_v

* One point at 1 GHz.
ac lin 1 1e9 1e9
let c_load_ff = -imag(i(vcl))/(2*pi*real(frequency))*1e15
let alpha = abs(v(xdut.gcs)/v(in))
* The local loop's two factors: A from IN to X, beta from X to the CG gate. In the base
* macro GCG sits on C_G, so its beta is near zero.
let a_x = abs(v(xdut.x)/v(in))
let beta = abs(v(xdut.gcg)/v(xdut.x))
print c_load_ff alpha a_x beta

* Node capacitances at 1 GHz: 1 A into one node at a time, the source quiet. Y = 1 A / V.
* Each ac run makes a plot of its own, so C(OUTP) crosses to the next one as a variable.
* A node held by an ideal source answers with no voltage, so its C is not defined: the run
* stops with an error when |V| is under 1 nV.
alter vsrc ac = 0
alter vcl ac = 0
alter @icp[acmag] = 1
ac lin 1 1e9 1e9
if abs(v(outp)) lt 1e-9
  echo "Error: OUTP does not answer a test current: its capacitance is not defined"
  let c_outp_ff = outp_has_no_impedance
end
let c_outp_ff = imag(1/v(outp))/(2*pi*real(frequency))*1e15
print c_outp_ff
set c_outp = "$&c_outp_ff"
alter @icp[acmag] = 0
alter @icn[acmag] = 1
ac lin 1 1e9 1e9
if abs(v(outn)) lt 1e-9
  echo "Error: OUTN does not answer a test current: its capacitance is not defined"
  let c_outn_ff = outn_has_no_impedance
end
let c_outn_ff = imag(1/v(outn))/(2*pi*real(frequency))*1e15
print c_outn_ff
let c_outp_outn_ff = $c_outp - c_outn_ff
print c_outp_outn_ff
alter @icn[acmag] = 0
alter @icb[acmag] = 1
ac lin 1 1e9 1e9
if abs(v(xdut.bld)) lt 1e-9
  echo "Error: BLD does not answer a test current: its capacitance is not defined"
  let c_bld_ff = bld_has_no_impedance
end
let c_bld_ff = imag(1/v(xdut.bld))/(2*pi*real(frequency))*1e15
print c_bld_ff
alter @icb[acmag] = 0

* Supply rejection: 1 V ac on VDD, the source quiet. The outputs over the band in dB
* relative to the ripple, differential and common mode, the largest of each. An output that
* gives no answer at all is not fed from VDD, and the run stops.
alter @vdd[acmag] = 1
ac lin 111 100e6 1.2e9
if (vecmax(abs(v(outp))) lt 1e-12) | (vecmax(abs(v(outn))) lt 1e-12)
  echo "Error: an output does not answer the supply: the core's VDD is not connected"
  let supply_diff_db = outputs_ignore_vdd
end
let supply_diff_v = db(v(outp) - v(outn))
let supply_cm_v = db((v(outp) + v(outn))/2)
let supply_diff_db = vecmax(supply_diff_v)
let supply_cm_db = vecmax(supply_cm_v)
print supply_diff_db supply_cm_db
wrdata supply_band.txt supply_diff_v supply_cm_v
alter @vdd[acmag] = 0
alter vsrc ac = 1

* Choke DCR sweep (the rig's default is 2 ohm); reset keeps this run's mismatch draw.
alterparam dcr = 0.5
reset
ac lin 111 100e6 1.2e9
let imbalance_dcr0p5_db = vecmax(abs(db(v(outp)/v(outn))))
print imbalance_dcr0p5_db
alterparam dcr = 4
reset
ac lin 111 100e6 1.2e9
let imbalance_dcr4_db = vecmax(abs(db(v(outp)/v(outn))))
print imbalance_dcr4_db
.endc
.end
