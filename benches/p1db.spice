* RAJAH-BALUN p1db bench: input 1 dB compression at 1 GHz, from a staircase of tone levels

.include ../spice/rajah_balun.spice
.include ../build/xschem/rb_cg.spice
.include ../build/xschem/rb_cs.spice
.include ../build/xschem/rb_mirror.spice
.include ../build/xschem/rb_bias.spice
.include ../build/xschem/rb_load.spice
.include rig.spice

* Available power per level (dBm). The first level gives the small-signal gain and the
* second only shows that the first is small-signal. The ladder then climbs in 1 dB steps
* past compression. The check passes a cubic core that compresses 1 dB at -23.7 dBm or
* above, so a core near the p1db row's limit of -20 dBm still gets a figure.
.param level_small=-50
.param level_check=-40
.param level_first=-24
.param level_step=1
.param levels=25

* One slot per level: a raised-cosine move from the previous level over tramp, then the
* level held until the slot ends. The gain is read over the slot's last twindow (set in
* the control block).
.param f0=1e9
.param tslot=15n
.param tramp=3n

VDD vdd 0 {vdd}
xdut in outp outn iref vdd 0 rajah_balun
xrig src in outp outn iref vdd 0 rb_rig

* The ladder reaches the control block as the DC values of idle sources
VSMALL small 0 {level_small}
VCHECK check 0 {level_check}
VFIRST first 0 {level_first}
VSTEP  step  0 {level_step}
VCOUNT count 0 {levels}
VSLOT  slot  0 {tslot}

* EMF amplitude of slot k for its available power into 50 ohm, A = sqrt(8 x 50 x P), and
* 0 V before the first slot
.func level(k) {k < 0.5 ? level_small : (k < 1.5 ? level_check : level_first + (k - 2)*level_step)}
.func emf(k) {k < 0 ? 0 : sqrt(0.4*10**(level(min(k, levels - 1))/10))}
.func rise(x) {x < tramp ? 0.5 - 0.5*cos(pi*x/tramp) : 1}
.func slot_index(t) {floor(t/tslot)}
.func envelope(t) {emf(slot_index(t) - 1) + (emf(slot_index(t)) - emf(slot_index(t) - 1))*rise(t - slot_index(t)*tslot)}

* Tone EMF on SRC, 0 V at DC. The raised-cosine moves keep a DC step out of the choke.
BSRC src 0 V = envelope(time)*sin(2*pi*{f0}*time)

.control
set num_threads=1
save v(src) v(in) v(outp) v(outn)

let level_small = @vsmall[dc]
let level_check = @vcheck[dc]
let level_first = @vfirst[dc]
let level_step = @vstep[dc]
let levels = @vcount[dc]
let tslot = @vslot[dc]
let tstop = levels*tslot

* At each level the tone rectifies in the CG device, and IN's DC level then settles through
* the choke's L/R (about 20 ns), while the gain from the source moves by up to 0.04 dB per
* mV of it. Steps of 1 dB keep each kick small, so 7 ns of settling after each move is
* enough. On the extraction at tt, 45 ns slots raised p1db_dbm by 0.005 dB, 2 ps steps by
* 0.007 dB, and 0.25 dB steps in 60 ns slots at 2 ps by 0.011 dB.
tran 1p $&tstop 0 10p
linearize v(src) v(in) v(outp) v(outn)

let dt = 1e-12
let npts = length(time)
let tspan = time[npts-1] - time[0]
if abs(time[0]) gt dt/10
  echo "ERROR: the linearised run does not start at 0"
  quit 1
end
if abs(tspan - tstop) gt dt/10
  echo "ERROR: the linearised run does not end with the last slot"
  quit 1
end

let twindow = 5e-9
let w0 = 2*pi*1e9
let cs = cos(w0*time)
let sn = sin(w0*time)
let vd = v(outp) - v(outn)

* Per level: available power, gain from the source (V(SRC)/2) and from the pin. The
* source's own 1 GHz amplitude must match the level, so the window is known to lie on the
* held part of the slot. It reads about 0.003 dB low, since the linearised 10 ps samples cut
* the sine's peaks, but the gains are ratios of two such reads.
let level_dbm = vector(levels)
let level_dbm[0] = level_small
let level_dbm[1] = level_check
let k = 2
while k lt levels
  let level_dbm[k] = level_first + (k - 2)*level_step
  let k = k + 1
end
let gain_db = vector(levels)
let gain_pin_db = vector(levels)
let k = 0
while k lt levels
  * Window: the slot's last five periods, trapezoid weights (half at both ends)
  let t1 = (k + 1)*tslot
  let t0 = t1 - twindow
  let wt = (time gt (t0 - dt/2)) * (time lt (t1 + dt/2))
  let wt = wt - 0.5*(abs(time - t0) lt dt/2) - 0.5*(abs(time - t1) lt dt/2)
  let wsum = mean(wt)
  let as = abs(2*mean(wt*v(src)*cs)/wsum + j(2*mean(wt*v(src)*sn)/wsum))
  let ai = abs(2*mean(wt*v(in)*cs)/wsum + j(2*mean(wt*v(in)*sn)/wsum))
  let ao = abs(2*mean(wt*vd*cs)/wsum + j(2*mean(wt*vd*sn)/wsum))
  if ao le 1e-9*as
    echo "ERROR: no 1 GHz output in slot $&k"
    quit 1
  end
  let p = level_dbm[k]
  let p_source = 10*log10(1e3*as*as/400)
  if abs(p_source - p) gt 0.01
    echo "ERROR: the source gives $&p_source dBm in the window of the $&p dBm level"
    quit 1
  end
  let gain_db[k] = 20*log10(2*ao/as)
  let gain_pin_db[k] = 20*log10(ao/ai)
  let g = gain_db[k]
  let gp = gain_pin_db[k]
  echo "level $&p dBm: gain $&g dB from the source, $&gp dB from the pin"
  let k = k + 1
end

* The second level's gain must agree with the first's, which is then the small-signal gain
let gain_small = gain_db[0]
let check_db = gain_db[1] - gain_small
if abs(check_db) gt 0.02
  echo "p1db_dbm and gain_ss_db not printed: the gain at the second level differs from the first's by $&check_db dB (at most 0.02 dB), so the first level is not small-signal"
else
  let gain_ss_db = gain_small
  print gain_ss_db

  * The first level at least 1 dB under the small-signal gain, and the level before it.
  * A gain that expands first does not count.
  let found = 0
  let k = 1
  while k lt levels
    if gain_db[k] - gain_small le -1
      let found = k
      break
    end
    let k = k + 1
  end

  * Between the two, the gain's voltage ratio to the small-signal gain is interpolated
  * linearly in power (mW), which is exact for a cubic core.
  if found gt 0
    let ratio_target = 10^(-1/20)
    let ratio_low = 10^((gain_db[found-1] - gain_small)/20)
    let ratio_high = 10^((gain_db[found] - gain_small)/20)
    let power_low = 10^(level_dbm[found-1]/10)
    let power_high = 10^(level_dbm[found]/10)
    let power = power_low + (power_high - power_low)*(ratio_low - ratio_target)/(ratio_low - ratio_high)
    let p1db_dbm = 10*log10(power)
    print p1db_dbm
  else
    let fall_db = gain_small - vecmin(gain_db)
    let top_dbm = level_dbm[levels-1]
    echo "p1db_dbm not printed: up to $&top_dbm dBm the gain falls at most $&fall_db dB under the small-signal gain"
  end
end
.endc
.end
