* sampled noise of the common plate as the phase 1 switch opens, kT/C estimate from .noise
.include ../../circuits/integ1.spice
.include ../../circuits/integ2.spice
.include ../../circuits/moorc.spice

* The hold switch is on, so the common plate sits on vcmg through it. ngspice's devices are silent in a
* transient, so the sampled noise is taken from the integrated noise of this on state.
vsupply vdd 0 {vdd} ac 1
xbias vdd 0 ib1 ib2 vcmi vcmi vcmg vcmg vcmo vcmo bias
rib1 ib1 vdd 100k
rib2 ib2 vdd 100k
vgate gate 0 {vdd}
XMhold sc gate vcmg 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* sensor 5.5 pF and 4.5 pF with 10 pF of cable, the modulator bench's load on the common plate
cplate sc 0 20p

.control
set num_threads=1
noise v(sc) vsupply dec 10 1 100g
setplot noise2
let noise_uv = onoise_total * 1e6
print noise_uv
.endc
.end
