* RAJAH-BALUN startup bench: the bias from zero supply, then a step of the reference current
*
* The supply ramps from 0 V to {vdd} in 1 us, with the rig's reference source (rb_iref) on it.
* At 30 us the reference current steps up by 5 % (ISTEP, 5 uA from VDD into IREF, 1 ns
* rise) and the run ends at 40 us.

.include ../spice/rajah_balun.spice
.include ../build/xschem/rb_cg.spice
.include ../build/xschem/rb_cs.spice
.include ../build/xschem/rb_mirror.spice
.include ../build/xschem/rb_bias.spice
.include ../build/xschem/rb_load.spice
.include rig.spice

.param tramp=1u

VDD vdd 0 PWL(0 0 {tramp} {vdd})
xdut in outp outn iref vdd 0 rajah_balun
xrig src in outp outn iref vdd 0 rb_rig
VSRC src 0 dc 0
ISTEP vdd iref PWL(0 0 30u 0 30.001u 5u)

.control
set num_threads=1
* The step moves VBN by a few mV: the solver's own error must stay far below that
option reltol=1e-5 abstol=1e-13 vntol=1e-7
save v(vdd) v(outp) v(outn) v(xdut.vbn) v(xdut.vbc) v(xdut.vbs)
tran 10n 40u 0 10n

* Values before the step; the last sample at or before 29.9 us
let t_ref = 29.9e-6
let before = time le t_ref
let npts = length(time)
let iref_ix = floor(mean(before)*npts + 0.5) - 1
let vbn_final_v = v(xdut.vbn)[iref_ix]
let vbc_f = v(xdut.vbc)[iref_ix]
let vbs_f = v(xdut.vbs)[iref_ix]
let outp_f = v(outp)[iref_ix]
let outn_f = v(outn)[iref_ix]

* Start-up: the last time before 29.9 us at which any of the five is 1 % off its value there
let off = (abs(v(xdut.vbn) - vbn_final_v) gt 0.01*abs(vbn_final_v))
let off = off + (abs(v(xdut.vbc) - vbc_f) gt 0.01*abs(vbc_f))
let off = off + (abs(v(xdut.vbs) - vbs_f) gt 0.01*abs(vbs_f))
let off = off + (abs(v(outp) - outp_f) gt 0.01*abs(outp_f))
let off = off + (abs(v(outn) - outn_f) gt 0.01*abs(outn_f))
let settle_ns = 1e9*vecmax((off gt 0)*before*time)

* The step: VBN's final change, its overshoot and its settling
let dvbn = v(xdut.vbn)[npts - 1] - vbn_final_v
if abs(dvbn) lt 1e-4
  echo "Error: VBN moved less than 0.1 mV after the reference step"
  let step_overshoot_pct = vbn_did_not_follow_the_step
end
let t_step = 30e-6
let after = time gt t_step
let rel = after*(v(xdut.vbn) - vbn_final_v)/dvbn
let step_overshoot_pct = 100*(vecmax(rel) - 1)
let late = after*(abs(rel - 1) gt 0.02)
let step_settle_ns = 1e9*(vecmax(late*time) - t_step)
print settle_ns vbn_final_v step_overshoot_pct step_settle_ns
.endc
.end
