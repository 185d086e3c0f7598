* RAJAH-BALUN headroom bench: Vds - Vdsat of every MOSFET in the core and gm_CG/g_L', schematic view only

.include ../spice/rajah_balun.spice
.include ../build/xschem/rb_cg.spice
.include ../build/xschem/rb_cs.spice
.include ../build/xschem/rb_mirror.spice
.include ../build/xschem/rb_bias.spice
.include ../build/xschem/rb_load.spice
.include rig.spice

* The tran bench's tone: 1 GHz at -30 dBm available, A = sqrt(8 x 50 x P)
.param pin_dbm=-30
.param f0=1e9
.param tramp=5n
.param amp={sqrt(400*1e-3*10**(pin_dbm/10))}

VDD vdd 0 {vdd}
xdut in outp outn iref vdd 0 rajah_balun
xrig src in outp outn iref vdd 0 rb_rig

BSRC src 0 V = {amp}*sin(2*pi*{f0}*time) * (time < {tramp} ? 0.5-0.5*cos(pi*time/{tramp}) : 1)

.control
set num_threads=1

* Every MOSFET's Vds and Vdsat at the operating point, one block per device, read by
* scripts/headroom.py. altshow prints whole instance names; the default table cuts them
* at 21 characters. Device parameters exist only on the schematic: on the extraction the
* devices are renumbered.
set altshow
op
echo "headroom: operating point"
show m : vds vdsat id
echo "headroom: end"

* Balance ratio gm_CG/g_L', g_L' = (gm + gmb + gds)/(1 + gds R_L) into one split cascode.
* OUTN carries M_L's current alone at DC, so R_L = (VDD - OUTN)/I_D(M_L). The names assume
* nfet_01v8_lvt for M_CG and M_L, as in both macros, and any other flavour voids the run.
let gm_cg_ms = 1e3*@m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmb_cg_ms = 1e3*@m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gm_ml_ms = 1e3*@m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmb_ml_ms = 1e3*@m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gds_ml_ms = 1e3*@m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8_lvt[gds]
let rl_ohm = (v(vdd) - v(outn))/@m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8_lvt[id]
let gl_ms = (gm_ml_ms + gmb_ml_ms + gds_ml_ms)/(1 + 1e-3*gds_ml_ms*rl_ohm)
let gm_cg_over_gl = gm_cg_ms/gl_ms
print gm_cg_ms gmb_cg_ms gm_ml_ms gmb_ml_ms gds_ml_ms rl_ohm gl_ms gm_cg_over_gl

* Vds of each device of rb_cg and rb_cs by its nets, at the operating point and at its
* least over 10 periods of the tone (30-40 ns). VSS is node 0. show's Vds is the
* intrinsic one, inside the source and drain resistances, so the script takes the fall
* over the tone from these and the level from show. Every device of those two leaves
* needs its line here, or scripts/headroom.py stops. The LF's off dummy on OUTP is held
* to its current instead and has none.
let vds = v(xdut.dcg) - v(in)
set op_mcg = "$&vds"
let vds = v(outp) - v(xdut.dcg)
set op_mcgc = "$&vds"
let vds = v(xdut.x)
set op_mcs = "$&vds"
let vds = v(outn) - v(xdut.x)
set op_ml = "$&vds"
let vds = v(xdut.bld) - v(xdut.x)
set op_mb = "$&vds"

save v(in) v(outp) v(outn) v(xdut.dcg) v(xdut.x) v(xdut.bld)
tran 1p 40n 30n 2p
let least = vecmin(v(xdut.dcg) - v(in))
echo "tone: xdut.xcg.xmcg $op_mcg $&least"
let least = vecmin(v(outp) - v(xdut.dcg))
echo "tone: xdut.xcg.xmcgc $op_mcgc $&least"
let least = vecmin(v(xdut.x))
echo "tone: xdut.xcs.xmcs $op_mcs $&least"
let least = vecmin(v(outn) - v(xdut.x))
echo "tone: xdut.xcs.xml $op_ml $&least"
let least = vecmin(v(xdut.bld) - v(xdut.x))
echo "tone: xdut.xcs.xmb $op_mb $&least"

* Half the peak-to-peak swing at IN, to show that the tone arrived
let in_peak_mv = 1e3*(vecmax(v(in)) - vecmin(v(in)))/2
print in_peak_mv
.endc
.end
