* RAJAH-BALUN-LF loop bench: modulus margin of the local gm-boosting loop, 10 MHz-10 GHz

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
VSRC src 0 dc 0 ac 0

* A deck cannot cut the wire between R_G and the CG gate, so the series injection is made
* across R_G itself. A voltage v in series with R_G at its GCG end is, by source
* transformation, the current v/R_G drawn from GCF and pushed into GCG (IVF, IVG). The shunt
* injection (IZ) enters GCG. The same pair measures R_G at DC first. A node that the macro
* lacks is held only by its 1 Tohm leak, and R_G then reads about 1e12 ohm.
IVF xdut.gcf 0 dc 0 ac 0
IVG 0 xdut.gcg dc 0 ac 0
IZ  0 xdut.gcg dc 0 ac 0
RLF xdut.gcf 0 1e12
RLG xdut.gcg 0 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* R_G at the corner
* The pair pushes I into GCG and draws it from GCF. C_F blocks DC at GCF, so I returns
* through R_G alone and none of it reaches R_B or the bias. Two signs of I cancel any
* offset across R_G.
let itest = 100e-6
alter ivf dc = itest
alter ivg dc = itest
op
let vdrop = v(xdut.gcg) - v(xdut.gcf)
set plot_plus = $curplot
alter ivf dc = -itest
alter ivg dc = -itest
op
let vdrop = v(xdut.gcg) - v(xdut.gcf)
let rg_ohm = ({$plot_plus}.vdrop - vdrop)/(2*itest)
set plot_rg = $curplot
alter ivf dc = 0
alter ivg dc = 0
if (rg_ohm lt 1) | (rg_ohm gt 100e3)
  echo "Error: GCF and GCG are not joined by R_G in the macro (R_G reads $&rg_ohm ohm)"
  quit 1
end
print rg_ohm

* Two source conditions
* With 1 A of series injection, v = R_G, and the loop's return at R_G's GCG end is
* V(GCG) - R_G. Both injections read T as positive for negative feedback:
*   T_v = -(V(GCG) - R_G)/V(GCG),  T_i = -i_r/(i_r + 1),  i_r = (V(GCF) - V(GCG))/R_G
*   1 + T = (1 + T_v)(1 + T_i)/(T_v + T_i + 2)
* The open pin leaves the choke and its RP alone on IN: Rs goes to 1 Tohm, then back.
set conditions = ( source open )
foreach condition $conditions
  strcmp vs_open "$condition" "open"
  if $vs_open = 0
    alter r.xrig.rs = 1e12
  end

  * series injection
  alter @ivf[acmag] = 1
  alter @ivg[acmag] = 1
  ac dec 50 10e6 10e9
  if vecmin(abs(v(xdut.gcg))) lt 1e-9
    echo "Error: GCG does not answer the series injection: the gate is held by a source"
    quit 1
  end
  let tv = {$plot_rg}.rg_ohm/v(xdut.gcg) - 1
  set plot_v = $curplot
  alter @ivf[acmag] = 0
  alter @ivg[acmag] = 0

  * shunt injection
  alter @iz[acmag] = 1
  ac dec 50 10e6 10e9
  let ir = (v(xdut.gcf) - v(xdut.gcg))/{$plot_rg}.rg_ohm
  let ti = -ir/(ir + 1)
  let tv = {$plot_v}.tv
  alter @iz[acmag] = 0

  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let modulus = abs(1 + tloop)
  let margin = vecmin(modulus)
  let f_mhz = vecmax(real(frequency)*(modulus le margin))/1e6
  let t_db = db(tloop)
  let t_deg = cph(tloop)*180/pi
  set plot_$condition = $curplot

  if $vs_open = 0
    alter r.xrig.rs = 50
  end
end

let margin_source = {$plot_source}.margin
let f_source_mhz = {$plot_source}.f_mhz
let margin_open = {$plot_open}.margin
let f_open_mhz = {$plot_open}.f_mhz
let modulus_margin = min(margin_source, margin_open)
print margin_source f_source_mhz margin_open f_open_mhz modulus_margin

* T and |1 + T| in both conditions, for the datasheet
let t_source_db = {$plot_source}.t_db
let t_source_deg = {$plot_source}.t_deg
let modulus_source = {$plot_source}.modulus
let t_open_db = {$plot_open}.t_db
let t_open_deg = {$plot_open}.t_deg
let modulus_open = {$plot_open}.modulus
wrdata loop_t.txt t_source_db t_source_deg modulus_source t_open_db t_open_deg modulus_open
.endc
.end
