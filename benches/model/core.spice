* RAJAH-BALUN model bench: the core in the rig, operating point and noise at 1 GHz
* The script fills in the lines in double braces: on an extracted core, the junction
* capacitance of each device at a model node. The noise figure is formed from the printed
* densities as in the noise deck, Rs's own share removed and referred to T0.

.include {{HEADER}}
.include {{NETLIST}}
{{CORE}}
.include {{ROOT}}/benches/rig.spice

VDD vdd 0 {vdd}
xdut in outp outn iref vdd 0 rajah_balun
xrig src in outp outn iref vdd 0 rb_rig
VSRC src 0 dc 0 ac 1

.control
set num_threads=1

op
print v(in) v(xdut.gcs) v(xdut.gcg) v(xdut.gcas) v(xdut.dcg) v(xdut.x) v(outp) v(outn) > core_op.txt
print v(xdut.bld) v(xdut.vbn) v(xdut.vbc) v(xdut.vbs) v(vdd) v(iref) >> core_op.txt
print @m.xrig.xiref.xmo.msky130_fd_pr__pfet_01v8[id] >> core_op.txt
{{JUNCTIONS}}

noise v(outp,outn) vsrc lin 1 {{FREQUENCY}} {{FREQUENCY}} 1
print all > core_noise.txt
.endc
.end
