* Operating point of the five signal-path devices of a known-answer fixture (the rig as in
* benches/headroom.spice, the EMF at 0 V): each device's Vds and Vdsat as the device sees
* them, and IN's DC level, for the hand answers of tests/test_benches.py.
*
* Prints (volts): vdsat_mcg ... vdsat_mb, vds_mcg ... vds_mb, vin_dc
.include ../../benches/rig.spice

VDD vdd 0 {vdd}
xdut in outp outn iref vdd 0 rajah_balun
xrig src in outp outn iref vdd 0 rb_rig
VSRC src 0 dc 0

.control
set num_threads=1
op
let vdsat_mcg = @m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_mcgc = @m.xdut.xcg.xmcgc.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_mcs = @m.xdut.xcs.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_ml = @m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_mb = @m.xdut.xcs.xmb.msky130_fd_pr__nfet_01v8[vdsat]
let vds_mcg = @m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8[vds]
let vds_mcgc = @m.xdut.xcg.xmcgc.msky130_fd_pr__nfet_01v8[vds]
let vds_mcs = @m.xdut.xcs.xmcs.msky130_fd_pr__nfet_01v8[vds]
let vds_ml = @m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8[vds]
let vds_mb = @m.xdut.xcs.xmb.msky130_fd_pr__nfet_01v8[vds]
let vin_dc = v(in)
print vdsat_mcg vdsat_mcgc vdsat_mcs vdsat_ml vdsat_mb
print vds_mcg vds_mcgc vds_mcs vds_ml vds_mb vin_dc
.endc
.end
