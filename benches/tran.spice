* RAJAH-BALUN tran bench: the whole LNA with a 1 GHz tone at -30 dBm available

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
xrig src in outp outn iref vdd 0 rb_rig

* Tone EMF on SRC, 0 V at DC; raised-cosine envelope over tramp.
BSRC src 0 V = {amp}*sin(2*pi*{f0}*time) * (time < {tramp} ? 0.5-0.5*cos(pi*time/{tramp}) : 1)

.control
set num_threads=1
save v(in) v(outp) v(outn) v(vdd) i(vdd) v(xdut.bld)

* The run starts from the operating point. After the tone rectifies in the CG device, IN's
* DC level settles through the choke's L/R (about 20 ns); a window at 90-100 ns moved
* gain_db by 0.001 dB and vout_dc by 0.1 mV on the first-cut sizes.
tran 1p 40n 30n 2p
linearize v(in) v(outp) v(outn) v(vdd) i(vdd) v(xdut.bld)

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

* Split's DC error through equal resistors; zero to solver precision on the schematic
let bld_outn_mv = 1e3*mean(wt*(v(xdut.bld) - v(outn)))/wsum
let vout_dc = mean(wt*v(outp))/wsum

let ain_mv = 1e3*abs(ai)
echo "1 GHz amplitude at IN: $&ain_mv mV"
print gain_db
print power_mw
print bld_outn_mv
print vout_dc
.endc
.end
