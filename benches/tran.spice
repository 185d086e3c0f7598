* RAJAH-BALUN tran bench: the whole LNA with a 1 GHz tone at -30 dBm available
*
* The transient starts from the operating point, which is the bias. The tone's envelope rises
* as a raised cosine over the first 5 ns, so the choke takes no DC offset current and the
* C_c x R_b network (hundreds of ns, AC only) is not kicked. Figures are taken over 10 whole
* periods, 30-40 ns, long after the output time constants (well under 1 ns); the tone's
* rectified CG current still settles IN's DC level through the choke's L/R (about 20 ns), but
* on the first-cut sizes a run over 90-100 ns moved gain_db by 0.001 dB and vout_dc by
* 0.1 mV. Each fundamental is a DFT on the linearised 1 ps grid, trapezoid weights over whole
* periods.
*
* Prints
*   gain_db      20 log10 |V(OUTP)-V(OUTN)| / |V(IN)| at 1 GHz
*   power_mw     vdd x average supply current of VDD (the rig's IREF is fed from VDD)
*   headroom_mv  least over XMCG, XMCGC, XMCS, XML, XMB of Vds(t) - Vdsat(operating point)
*   bld_outn_mv  average V(BLD) - V(OUTN): the split's DC error through equal resistors (on
*                the schematic M_L and M_B, their loads and wire estimates are equal, so
*                it is zero to solver precision; mismatch and extraction move it)
*   vout_dc      average V(OUTP), volts

.include ../spice/rajah_balun.spice
.include ../build/xschem/rb_cg.spice
.include ../build/xschem/rb_cs.spice
.include ../build/xschem/rb_mirror.spice
.include ../build/xschem/rb_bias.spice
.include ../build/xschem/rb_load.spice
.include rig.spice

* Available power in dBm and the source EMF amplitude that gives it into 50 ohm:
* A = sqrt(8 x 50 x P).
.param pin_dbm=-30
.param f0=1e9
.param tramp=5n
.param amp={sqrt(400*1e-3*10**(pin_dbm/10))}

VDD vdd 0 {vdd}
xdut in outp outn iref vdd 0 rajah_balun
xrig src in outp outn xdut.bld iref vdd 0 rb_rig

* Tone EMF on SRC, 0 V at DC; raised-cosine envelope over tramp.
BSRC src 0 V = {amp}*sin(2*pi*{f0}*time) * (time < {tramp} ? 0.5-0.5*cos(pi*time/{tramp}) : 1)

.control
set num_threads=1
save v(in) v(outp) v(outn) v(vdd) i(vdd) v(xdut.dcg) v(xdut.x) v(xdut.bld)

* Vdsat of the signal-path devices at the operating point, kept as variables across plots
op
let vq = @m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_cg = "$&vq"
let vq = @m.xdut.xcg.xmcgc.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_cgc = "$&vq"
let vq = @m.xdut.xcs.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_cs = "$&vq"
let vq = @m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_l = "$&vq"
let vq = @m.xdut.xcs.xmb.msky130_fd_pr__nfet_01v8[vdsat]
set vdsat_b = "$&vq"

* 40 ns, kept from 30 ns; 1 ps output grid, at most 2 ps a step
tran 1p 40n 30n 2p
linearize v(in) v(outp) v(outn) v(vdd) i(vdd) v(xdut.dcg) v(xdut.x) v(xdut.bld)

* Window: whole periods from 30 to 40 ns. Trapezoid weights (half at both ends), so that
* mean(wt*x)/mean(wt) is the average over exactly 10 periods.
let t0 = 30e-9
let t1 = 40e-9
let dt = 1e-12
let wt = (time gt (t0 - dt/2)) * (time lt (t1 + dt/2))
let wt = wt - 0.5*(time lt (t0 + dt/2)) - 0.5*(time gt (t1 - dt/2))
let wsum = mean(wt)
let npts = length(time)
let tspan = time[npts-1] - time[0]
if abs(time[0] - t0) gt dt/10
  echo "ERROR: the linearised window does not start at 30 ns"
  quit 1
end
if abs(tspan - (t1 - t0)) gt dt/10
  echo "ERROR: the linearised window is not 10 ns long"
  quit 1
end

* 1 GHz fundamental, complex amplitude by DFT
let w0 = 2*pi*1e9
let cs = cos(w0*time)
let sn = sin(w0*time)
let vd = v(outp) - v(outn)
let ai = 2*mean(wt*v(in)*cs)/wsum + j(2*mean(wt*v(in)*sn)/wsum)
let ao = 2*mean(wt*vd*cs)/wsum + j(2*mean(wt*vd*sn)/wsum)
let gain_db = 20*log10(abs(ao)/abs(ai))

* Supply power, VDD source only (i(vdd) flows into its + terminal, so it is negative)
let vdd_v = mean(wt*v(vdd))/wsum
let power_mw = -1e3*vdd_v*mean(wt*i(vdd))/wsum

* Headroom: Vds(t) - Vdsat over the window; VSS is node 0
let h_cg  = vecmin(v(xdut.dcg) - v(in)) - $vdsat_cg
let h_cgc = vecmin(v(outp) - v(xdut.dcg)) - $vdsat_cgc
let h_cs  = vecmin(v(xdut.x)) - $vdsat_cs
let h_l   = vecmin(v(outn) - v(xdut.x)) - $vdsat_l
let h_b   = vecmin(v(xdut.bld) - v(xdut.x)) - $vdsat_b
let hmin = h_cg
set hdev = XMCG
if h_cgc lt hmin
  let hmin = h_cgc
  set hdev = XMCGC
end
if h_cs lt hmin
  let hmin = h_cs
  set hdev = XMCS
end
if h_l lt hmin
  let hmin = h_l
  set hdev = XML
end
if h_b lt hmin
  let hmin = h_b
  set hdev = XMB
end
let headroom_mv = 1e3*hmin

let bld_outn_mv = 1e3*mean(wt*(v(xdut.bld) - v(outn)))/wsum
let vout_dc = mean(wt*v(outp))/wsum

let ain_mv = 1e3*abs(ai)
echo "1 GHz amplitude at IN: $&ain_mv mV; headroom set by $hdev"
print gain_db
print power_mw
print headroom_mv
print bld_outn_mv
print vout_dc
.endc
.end
