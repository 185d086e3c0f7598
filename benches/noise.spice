* RAJAH-BALUN noise bench: noise figure over 0.1-1.2 GHz and the largest contributors at 1 GHz
*
* F = 1 + (N_out - N_Rs) / (G^2 4 k T0 Rs), T0 = 290 K, Rs = 50 ohm: N_out is the output
* noise power density, N_Rs the part of it from the source resistor, G = |V(out)/V(SRC)|.
* This equals inoise^2 / (4 k T0 Rs) when Rs itself makes noise at T0. ngspice-45 with
* ngbehavior=hsa gives a resistor with temp=16.85 (the rig's Rs) the noise of 317 K, not
* 290 K, at each circuit temperature tried in a test deck (-40, 27, 85 C); removing N_Rs
* keeps the figure referred to T0 whatever temperature Rs is simulated at. The deck echoes
* the temperature that Rs's noise implies. Shares are of the output noise as simulated.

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
VSRC src 0 dc 0 ac 1

* Noiseless copy of V(OUTP,OUTN), its gain set below so that the output noise power density
* at 1 GHz is 100 V^2/Hz: each generator's density then reads as its share in percent.
ENRM nrm 0 outp outn 1

.control
set num_threads=1

* The band, 10 MHz steps, with every generator's density (summary on each point).
noise v(outp,outn) vsrc lin 111 100e6 1.2e9 1
setplot noise1
let g2 = (onoise_spectrum/inoise_spectrum)^2
let nf_v = 10*log10(1 + (onoise_spectrum^2 - onoise_r.xrig.rs^2)/(g2*4*boltz*290*50))
let nf_db = vecmax(nf_v)
let nf_0p1g_db = nf_v[0]
let nf_1p2g_db = nf_v[length(nf_v) - 1]
print nf_db nf_0p1g_db nf_1p2g_db

* NF over the band, for the datasheet, in the run folder
set wr_singlescale
set wr_vecnames
wrdata noise_band.txt nf_v

* One point at 1 GHz.
noise v(outp,outn) vsrc lin 1 1e9 1e9 1
let g2 = (onoise_spectrum/inoise_spectrum)^2
let nf_1g_db = 10*log10(1 + (onoise_spectrum^2 - onoise_r.xrig.rs^2)/(g2*4*boltz*290*50))
print nf_1g_db
let trs = onoise_r.xrig.rs^2/(g2*4*boltz*50)
echo "check: source resistor noise temperature in .noise $&trs K (T0 290 K)"

* Contributors at 1 GHz: scaled output, densities in V^2/Hz, each device's total line kept
* (its .id/.rd/... and _thermal/_1overf parts dropped), largest ten. The shell lines avoid
* braces, single quotes, '$' and ' = ', which ngspice's command parser strips, substitutes or
* closes up before the shell sees them: '.' stands for '=' in the patterns, and printf's %.0s
* swallows the '=' field.
alter @enrm[gain] = 10/onoise_spectrum
set sqrnoise
noise v(nrm) vsrc lin 1 1e9 1e9 1
set numdgt=4
print all > contrib.txt
shell grep -v -E "_thermal |_1overf |msky130_[^ .]*[.]|_spectrum |frequency " contrib.txt | sort -k3 -g -r | head -10 | sed -e "s/^onoise[._][a-z]*[.]//" -e "s/[.]msky130[^ ]*//" | xargs printf "contrib: %s%.0s %.1f %%\\n"
shell grep -c -E "^onoise_r[.]xdut[.][^ ]*_thermal . [1-9]" contrib.txt | xargs printf "check: core resistor generators with thermal noise: %s of "
shell grep -c -E "^onoise_r[.]xdut[.][^ ]*_thermal " contrib.txt
shell grep -c -E "^onoise[.]m[.]xdut[.][^ ]*[.]id . [1-9]" contrib.txt | xargs printf "check: core transistors with channel noise: %s of "
shell grep -c -E "^onoise[.]m[.]xdut[.][^ ]*[.]id " contrib.txt
.endc
.end
