* RAJAH-BALUN twotone bench: IIP3 from two tones at 1.0 and 1.1 GHz inside the cubic region

.include ../spice/rajah_balun.spice
.include ../build/xschem/rb_cg.spice
.include ../build/xschem/rb_cs.spice
.include ../build/xschem/rb_mirror.spice
.include ../build/xschem/rb_bias.spice
.include ../build/xschem/rb_load.spice
.include rig.spice

* Available power per tone (dBm). The two measuring levels sit 6 dB apart and at least 30 dB
* under the specification's least IIP3, so fifth-order terms stay out. The floor level only
* shows that the run's numerical floor lies far below the lower level's IM3.
.param level_upper=-40
.param level_lower={level_upper-6}
.param level_floor={level_lower-10}

.param f1=1.0e9
.param f2=1.1e9
.param tramp=5n

VDD vdd 0 {vdd}
xdut in outp outn iref vdd 0 rajah_balun
xrig src in outp outn iref vdd 0 rb_rig

* The levels reach the control block as the DC values of three idle sources.
VUPPER upper 0 {level_upper}
VLOWER lower 0 {level_lower}
VFLOOR floor 0 {level_floor}

* Per-tone EMF amplitude, set from the control block for each level
VAMP amp 0 DC 0
* Two-tone EMF on SRC, 0 V at DC. The raised-cosine envelope keeps a DC offset current out
* of the choke and leaves the C_c x R_b network unkicked.
BSRC src 0 V = v(amp)*(sin(2*pi*{f1}*time) + sin(2*pi*{f2}*time))
+ * (time < {tramp} ? 0.5-0.5*cos(pi*time/{tramp}) : 1)

.control
set num_threads=1
* At ss_hot, 2 ps steps leave an erratic numerical product near -135 dBV at the tones'
* IM3 frequencies when the upper level is near -40 dBm; 0.5 ps moves IIP3 by less than
* 0.02 dB against 0.25 ps. A tighter vntol raises the floor, so it stays at 1e-7.
option reltol=1e-5 abstol=1e-13 vntol=1e-7
save v(in) v(outp) v(outn)

let level_upper = @vupper[dc]
let level_lower = @vlower[dc]
let level_floor = @vfloor[dc]

foreach role upper lower floor
  let pin = level_$role
  * EMF amplitude for this available power into 50 ohm: A = sqrt(8 x 50 x P)
  let amplitude = sqrt(400*1e-3*10^(pin/10))
  alter vamp dc = $&amplitude
  tran 1p 50n 30n 0.5p
  linearize v(in) v(outp) v(outn)

  * Hann window over two whole periods of the 100 MHz grid, 30-50 ns, with trapezoid
  * weights. The tones rectify in the CG device and IN then settles through the choke's
  * L/R (about 20 ns); the Hann window keeps that drift out of the IM3 bins and still has
  * its nulls on the grid.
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

  * Output amplitudes (V) at the tones and the IM3 products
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

  * IIP3 on each side, the level keeping the lower
  let ip_low = pin + 10*log10(a10/a09)
  let ip_high = pin + 10*log10(a11/a12)
  let ip = ip_low
  if ip_high lt ip
    let ip = ip_high
  end
  let im3_low_db = 20*log10(a09)
  let im3_high_db = 20*log10(a12)
  let gain_db = 20*log10(a10/i10)
  echo "at $&pin dBm per tone: IIP3 low side $&ip_low, high side $&ip_high dBm; IM3 $&im3_low_db, $&im3_high_db dBV; gain at 1 GHz $&gain_db dB"
  set iip3_$role = "$&ip"
  set im3_low_$role = "$&im3_low_db"
  set im3_high_$role = "$&im3_high_db"
  destroy
end

* IM3 slopes (dB per dB) over the 6 dB step, and from the lower level to the floor level.
* Each keeps the side farther from 3; the floor margin keeps the smaller drop.
let iip3_upper_dbm = $iip3_upper
let iip3_lower_dbm = $iip3_lower
let step = level_upper - level_lower
let slope_low = ($im3_low_upper - $im3_low_lower)/step
let slope_high = ($im3_high_upper - $im3_high_lower)/step
let im3_slope = slope_low
if abs(slope_high - 3) gt abs(slope_low - 3)
  let im3_slope = slope_high
end
let floor_step = level_lower - level_floor
let floor_low = ($im3_low_lower - $im3_low_floor)/floor_step
let floor_high = ($im3_high_lower - $im3_high_floor)/floor_step
let floor_slope = floor_low
if abs(floor_high - 3) gt abs(floor_low - 3)
  let floor_slope = floor_high
end
let margin_low = $im3_low_lower - $im3_low_floor
let margin_high = $im3_high_lower - $im3_high_floor
let margin = margin_low
if margin_high lt margin_low
  let margin = margin_high
end
echo "IM3 slope: low side $&slope_low, high side $&slope_high; to the floor level: low side $&floor_low, high side $&floor_high"
print iip3_upper_dbm
print iip3_lower_dbm
print im3_slope
print floor_slope

* Still on a slope of 3 at the floor level (within 0.5 dB over 10 dB), so the numerical
* floor lies below the floor level's IM3, at least floor_margin_db under the lower level's.
let floor_shown = (abs(floor_low - 3) le 0.05) & (abs(floor_high - 3) le 0.05)
if floor_shown
  let floor_margin_db = margin
  print floor_margin_db
else
  echo "floor_margin_db not printed: the IM3 at the floor level is off the slope of 3"
end

let iip3 = iip3_upper_dbm
if iip3_lower_dbm lt iip3
  let iip3 = iip3_lower_dbm
end
let cubic = (abs(slope_low - 3) le 0.3) & (abs(slope_high - 3) le 0.3)
let below = (iip3 - level_upper) ge 30
if cubic & floor_shown & (margin ge 20) & below
  let iip3_dbm = iip3
  print iip3_dbm
else
  echo "iip3_dbm not printed: needs the IM3 slope within 3 +/- 0.3 on both sides, the floor shown at least 20 dB under the lower level's IM3, and the upper level at least 30 dB under the IIP3"
end
.endc
.end
