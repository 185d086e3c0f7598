* RAJAH-BALUN iip2 bench: differential IIP2 from two tones at 0.5 and 0.6 GHz

.include ../spice/rajah_balun.spice
.include ../build/xschem/rb_cg.spice
.include ../build/xschem/rb_cs.spice
.include ../build/xschem/rb_mirror.spice
.include ../build/xschem/rb_bias.spice
.include ../build/xschem/rb_load.spice
.include rig.spice

* Available power per tone (dBm). The CS side's own second-order term reaches OUTN
* uncancelled, so the differential IM2 is large (IIP2 near +3 dBm, as close as IIP3). The
* upper level sits about 40 dB under both, where the fourth-order terms move IIP2 by less
* than 0.01 dB.
.param level_upper=-40
.param level_lower={level_upper-6}
.param level_floor={level_lower-10}

.param f1=0.5e9
.param f2=0.6e9
.param tramp=5n

VDD vdd 0 {vdd}
xdut in outp outn iref vdd 0 rajah_balun
xrig src in outp outn iref vdd 0 rb_rig

* Levels for the control block
VUPPER upper 0 {level_upper}
VLOWER lower 0 {level_lower}
VFLOOR floor 0 {level_floor}

* Two-tone EMF on SRC, per-tone amplitude from the control block
VAMP amp 0 DC 0
BSRC src 0 V = v(amp)*(sin(2*pi*{f1}*time) + sin(2*pi*{f2}*time))
+ * (time < {tramp} ? 0.5-0.5*cos(pi*time/{tramp}) : 1)

.control
set num_threads=1
* 5 ps steps give the same IIP2 as 2 ps within 0.002 dB at tt on the extraction. The
* 0.1 GHz product leaves its slope of 2 only below about -70 dBm per tone, where the
* choke's linear start-up transient shows through.
option reltol=1e-5 abstol=1e-13 vntol=1e-7
save v(in) v(outp) v(outn)

let level_upper = @vupper[dc]
let level_lower = @vlower[dc]
let level_floor = @vfloor[dc]

foreach role upper lower floor
  let pin = level_$role
  let amplitude = sqrt(400*1e-3*10^(pin/10))
  alter vamp dc = $&amplitude
  tran 1p 50n 30n 5p
  linearize v(in) v(outp) v(outn)

  * Hann window over 30-50 ns, two periods of the 100 MHz grid. The tones rectify in M_CG
  * and IN settles through the choke's L/R (about 17 ns), a drift that grows as the
  * products do, so the floor level cannot reveal it. Moving the window to 60-80 ns moves
  * the 0.1 GHz product by 0.02 dB at tt on the extraction.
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

  * Output amplitudes (V) at the tones and the IM2 products
  let vd = v(outp) - v(outn)
  let w = 2*pi*0.1e9
  let a01 = abs(2*mean(wt*vd*cos(w*time))/wsum + j(2*mean(wt*vd*sin(w*time))/wsum))
  let w = 2*pi*0.5e9
  let a05 = abs(2*mean(wt*vd*cos(w*time))/wsum + j(2*mean(wt*vd*sin(w*time))/wsum))
  let i05 = abs(2*mean(wt*v(in)*cos(w*time))/wsum + j(2*mean(wt*v(in)*sin(w*time))/wsum))
  let w = 2*pi*0.6e9
  let a06 = abs(2*mean(wt*vd*cos(w*time))/wsum + j(2*mean(wt*vd*sin(w*time))/wsum))
  let w = 2*pi*1.1e9
  let a11 = abs(2*mean(wt*vd*cos(w*time))/wsum + j(2*mean(wt*vd*sin(w*time))/wsum))

  * IIP2 on each side: the difference product against the 0.5 GHz tone, the sum product
  * against the 0.6 GHz tone
  let ip_low = pin + 20*log10(a05/a01)
  let ip_high = pin + 20*log10(a06/a11)
  let im2_low_db = 20*log10(a01)
  let im2_high_db = 20*log10(a11)
  let gain_db = 20*log10(a05/i05)
  echo "at $&pin dBm per tone: IIP2 low side $&ip_low, high side $&ip_high dBm; IM2 $&im2_low_db, $&im2_high_db dBV; gain at 0.5 GHz $&gain_db dB"
  set iip2_low_$role = "$&ip_low"
  set iip2_high_$role = "$&ip_high"
  set im2_low_$role = "$&im2_low_db"
  set im2_high_$role = "$&im2_high_db"
  destroy
end

* IIP2 of each measuring level and side
let iip2_upper_0p1g_dbm = $iip2_low_upper
let iip2_upper_1p1g_dbm = $iip2_high_upper
let iip2_lower_0p1g_dbm = $iip2_low_lower
let iip2_lower_1p1g_dbm = $iip2_high_lower
print iip2_upper_0p1g_dbm
print iip2_upper_1p1g_dbm
print iip2_lower_0p1g_dbm
print iip2_lower_1p1g_dbm

* IM2 slopes (dB per dB) over the 6 dB step, and from the lower level to the floor level.
* Each keeps the side farther from 2; the floor margin keeps the smaller drop.
let step = level_upper - level_lower
let slope_low = ($im2_low_upper - $im2_low_lower)/step
let slope_high = ($im2_high_upper - $im2_high_lower)/step
let im2_slope = slope_low
if abs(slope_high - 2) gt abs(slope_low - 2)
  let im2_slope = slope_high
end
let floor_step = level_lower - level_floor
let floor_low = ($im2_low_lower - $im2_low_floor)/floor_step
let floor_high = ($im2_high_lower - $im2_high_floor)/floor_step
let floor_slope = floor_low
if abs(floor_high - 2) gt abs(floor_low - 2)
  let floor_slope = floor_high
end
let margin_low = $im2_low_lower - $im2_low_floor
let margin_high = $im2_high_lower - $im2_high_floor
let margin = margin_low
if margin_high lt margin_low
  let margin = margin_high
end
echo "IM2 slope: low side $&slope_low, high side $&slope_high; to the floor level: low side $&floor_low, high side $&floor_high"
print im2_slope
print floor_slope

* Still on a slope of 2 at the floor level (within 0.5 dB over 10 dB), so the numerical
* floor lies below the floor level's IM2, at least floor_margin_db under the lower level's.
let floor_shown = (abs(floor_low - 2) le 0.05) & (abs(floor_high - 2) le 0.05)
if floor_shown
  let floor_margin_db = margin
  print floor_margin_db
else
  echo "floor_margin_db not printed: the IM2 at the floor level is off the slope of 2"
end

let iip2 = iip2_upper_0p1g_dbm
if iip2_upper_1p1g_dbm lt iip2
  let iip2 = iip2_upper_1p1g_dbm
end
if iip2_lower_0p1g_dbm lt iip2
  let iip2 = iip2_lower_0p1g_dbm
end
if iip2_lower_1p1g_dbm lt iip2
  let iip2 = iip2_lower_1p1g_dbm
end
let quadratic = (abs(slope_low - 2) le 0.2) & (abs(slope_high - 2) le 0.2)
if quadratic & floor_shown
  let iip2_dbm = iip2
  print iip2_dbm
else
  echo "iip2_dbm not printed: needs the IM2 slope within 2 +/- 0.2 on both sides and the floor shown"
end
.endc
.end
