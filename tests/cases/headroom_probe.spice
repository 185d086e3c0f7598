* Operating point of a headroom fixture's five signal-path devices, all nfet_01v8_lvt as in
* the macros (the rig as in benches/headroom.spice, the EMF at 0 V): each device's Vds and
* Vdsat, IN's DC level, and the small-signal figures of XMCG and XML from which
* tests/test_benches.py takes its hand answers for gm_CG/g_L'.
*
* Prints: vdsat_mcg ... vdsat_mb, vds_mcg ... vds_mb, vin_dc (V); gm_mcg, gmbs_mcg, gm_ml,
* gmbs_ml, gds_ml (S); id_ml (A)
.include ../../benches/rig.spice

VDD vdd 0 {vdd}
xdut in outp outn iref vdd 0 rajah_balun
xrig src in outp outn iref vdd 0 rb_rig
VSRC src 0 dc 0

.control
set num_threads=1
op

let vdsat_mcg = @m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_mcgc = @m.xdut.xcg.xmcgc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_mcs = @m.xdut.xcs.xmcs.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_ml = @m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_mb = @m.xdut.xcs.xmb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vds_mcg = @m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8_lvt[vds]
let vds_mcgc = @m.xdut.xcg.xmcgc.msky130_fd_pr__nfet_01v8_lvt[vds]
let vds_mcs = @m.xdut.xcs.xmcs.msky130_fd_pr__nfet_01v8_lvt[vds]
let vds_ml = @m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8_lvt[vds]
let vds_mb = @m.xdut.xcs.xmb.msky130_fd_pr__nfet_01v8_lvt[vds]
let vin_dc = v(in)
print vdsat_mcg vdsat_mcgc vdsat_mcs vdsat_ml vdsat_mb
print vds_mcg vds_mcgc vds_mcs vds_ml vds_mb vin_dc

let gm_mcg = @m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmbs_mcg = @m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gm_ml = @m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmbs_ml = @m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let gds_ml = @m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8_lvt[gds]
let id_ml = @m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8_lvt[id]
print gm_mcg gmbs_mcg gm_ml gmbs_ml gds_ml id_ml
.endc
.end
