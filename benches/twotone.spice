* RAJAH-BALUN twotone bench: IIP3 from two tones at 1.0 and 1.1 GHz, -25 and -31 dBm per tone
*
* Two transients from the operating point, one for each input level (equal available power
* per tone). The tones' envelope rises as a raised cosine over the first 5 ns, so the choke
* takes no DC offset current and the C_c x R_b network is not kicked. Every product falls on
* the 100 MHz grid, whose period is 10 ns. The spectra are DFTs of the output
* V(OUTP)-V(OUTN), linearised on a 1 ps grid, over two whole periods, 30-50 ns, at 0.9, 1.0,
* 1.1 and 1.2 GHz, with a Hann window over those 20 ns. The window matters: the tones
* rectify in the CG device, and IN's DC level then settles through the choke's L/R (about
* 20 ns), a slow drift of a few tenths of a mV in the output that a plain (rectangular)
* 20 ns DFT leaks into the IM3 bins as a 1/k tail (on the first-cut sizes,
* 1.4 dB on IM3 at -31 dBm over 20-40 ns).
* The Hann window falls as 1/k^3 and is still exact on the grid: over two periods its nulls
* sit every 50 MHz from 100 MHz on, so no product leaks into another. Steps at most 2 ps,
* reltol 1e-5.
*
* IIP3 (dBm) = Pin + (P_fund_out - P_IM3_out)/2, the lower of the two sides
* (1.0 GHz with 0.9 GHz, 1.1 GHz with 1.2 GHz), at each level. im3_slope is the change of the
* IM3 output level over the 6 dB input step, divided by 6, on the side farther from 3.
*
* Prints
*   iip3_m25_dbm, iip3_m31_dbm   IIP3 at each level
*   im3_slope                    should be 3
*   iip3_dbm                     the lower of the two levels, only when im3_slope is 3 +/- 0.3
*                                on both sides (else nothing, so the row fails)

.include ../spice/rajah_balun.spice
.include ../build/xschem/rb_cg.spice
.include ../build/xschem/rb_cs.spice
.include ../build/xschem/rb_mirror.spice
.include ../build/xschem/rb_bias.spice
.include ../build/xschem/rb_load.spice
.include rig.spice

.param f1=1.0e9
.param f2=1.1e9
.param tramp=5n

VDD vdd 0 {vdd}
xdut in outp outn iref vdd 0 rajah_balun
xrig src in outp outn xdut.bld iref vdd 0 rb_rig

* Per-tone EMF amplitude as a node voltage, set from the control block for each level.
VAMP amp 0 DC 0
* Two-tone EMF on SRC, 0 V at DC; raised-cosine envelope over tramp.
BSRC src 0 V = v(amp)*(sin(2*pi*{f1}*time) + sin(2*pi*{f2}*time))
+ * (time < {tramp} ? 0.5-0.5*cos(pi*time/{tramp}) : 1)

.control
set num_threads=1
* Tighter than the configuration's reltol=1e-4, set here so that it holds for both runs
option reltol=1e-5 abstol=1e-13 vntol=1e-7
save v(in) v(outp) v(outn)

foreach lev -25 -31
  * EMF amplitude for this available power per tone: A = sqrt(8 x 50 x P)
  let pin = $lev
  let a = sqrt(400*1e-3*10^(pin/10))
  alter vamp dc = $&a
  * 50 ns, kept from 30 ns; 1 ps output grid, at most 2 ps a step
  tran 1p 50n 30n 2p
  linearize v(in) v(outp) v(outn)

  * Window: two whole 10 ns periods of the 100 MHz grid; trapezoid weights times Hann
  let t0 = 30e-9
  let t1 = 50e-9
  let dt = 1e-12
  let wt = (time gt (t0 - dt/2)) * (time lt (t1 + dt/2))
  let wt = wt - 0.5*(time lt (t0 + dt/2)) - 0.5*(time gt (t1 - dt/2))
  let wt = wt*(0.5 - 0.5*cos(2*pi*(time - t0)/(t1 - t0)))
  let wsum = mean(wt)
  let npts = length(time)
  let tspan = time[npts-1] - time[0]
  if abs(time[0] - t0) gt dt/10
    echo "ERROR: the linearised window does not start at 30 ns"
    quit 1
  end
  if abs(tspan - (t1 - t0)) gt dt/10
    echo "ERROR: the linearised window is not 20 ns long"
    quit 1
  end

  * Output amplitudes (volts) at the tones and the IM3 products, by DFT; dividing by the
  * window's sum makes each an on-grid sine's amplitude
  let vd = v(outp) - v(outn)
  let w = 2*pi*0.9e9
  let a09 = abs(2*mean(wt*vd*cos(w*time))/wsum + j(2*mean(wt*vd*sin(w*time))/wsum))
  let w = 2*pi*1.0e9
  let a10 = abs(2*mean(wt*vd*cos(w*time))/wsum + j(2*mean(wt*vd*sin(w*time))/wsum))
  let i10 = abs(2*mean(wt*v(in)*cos(w*time))/wsum + j(2*mean(wt*v(in)*sin(w*time))/wsum))
  let w = 2*pi*1.1e9
  let a11 = abs(2*mean(wt*vd*cos(w*time))/wsum + j(2*mean(wt*vd*sin(w*time))/wsum))
  let w = 2*pi*1.2e9
  let a12 = abs(2*mean(wt*vd*cos(w*time))/wsum + j(2*mean(wt*vd*sin(w*time))/wsum))

  * IIP3 on each side; the level keeps the lower
  let ip_lo = pin + 10*log10(a10/a09)
  let ip_hi = pin + 10*log10(a11/a12)
  let ip = ip_lo
  if ip_hi lt ip
    let ip = ip_hi
  end
  let im_lo_db = 20*log10(a09)
  let im_hi_db = 20*log10(a12)
  let gain_db = 20*log10(a10/i10)
  echo "at $lev dBm per tone: IIP3 low side $&ip_lo, high side $&ip_hi dBm; IM3 $&im_lo_db, $&im_hi_db dBV; gain at 1 GHz $&gain_db dB"
  if pin gt -28
    set ip_m25 = "$&ip"
    set im_lo_m25 = "$&im_lo_db"
    set im_hi_m25 = "$&im_hi_db"
  else
    set ip_m31 = "$&ip"
    set im_lo_m31 = "$&im_lo_db"
    set im_hi_m31 = "$&im_hi_db"
  end
end

let iip3_m25_dbm = $ip_m25
let iip3_m31_dbm = $ip_m31
let slope_lo = ($im_lo_m25 - $im_lo_m31)/6
let slope_hi = ($im_hi_m25 - $im_hi_m31)/6
let im3_slope = slope_lo
if abs(slope_hi - 3) gt abs(slope_lo - 3)
  let im3_slope = slope_hi
end
echo "IM3 slope: low side $&slope_lo, high side $&slope_hi"
print iip3_m25_dbm
print iip3_m31_dbm
print im3_slope
if (abs(slope_lo - 3) le 0.3) & (abs(slope_hi - 3) le 0.3)
  let iip3_dbm = iip3_m25_dbm
  if iip3_m31_dbm lt iip3_dbm
    let iip3_dbm = iip3_m31_dbm
  end
  print iip3_dbm
else
  echo "iip3_dbm not printed: the IM3 slope is not within 3 +/- 0.3 on both sides"
end
.endc
.end
