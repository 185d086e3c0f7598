* Operating point of the five signal-path devices of a known-answer fixture, the way
* benches/tran.spice reads it (the rig as there, the EMF at 0 V): each device's Vdsat and
* IN's DC level, for the hand answer of tran's headroom_mv in tests/test_benches.py.
*
* Prints (volts): vdsat_mcg, vdsat_mcgc, vdsat_mcs, vdsat_ml, vdsat_mb, vin_dc
.include ../../benches/rig.spice

VDD vdd 0 {vdd}
xdut in outp outn iref vdd 0 rajah_balun
xrig src in outp outn xdut.bld iref vdd 0 rb_rig
VSRC src 0 dc 0

.control
set num_threads=1
op
let vdsat_mcg = @m.xdut.xcg.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_mcgc = @m.xdut.xcg.xmcgc.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_mcs = @m.xdut.xcs.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_ml = @m.xdut.xcs.xml.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_mb = @m.xdut.xcs.xmb.msky130_fd_pr__nfet_01v8[vdsat]
let vin_dc = v(in)
print vdsat_mcg vdsat_mcgc vdsat_mcs vdsat_ml vdsat_mb vin_dc
.endc
.end
