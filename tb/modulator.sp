* moorc modulator, sensor at a ratio of 0.45
.include ../circuits/integ2.spice
.include ../circuits/moorc.spice

.param test=0 tsel=0
.param csensor1=5.5p csensor2=4.5p

* supplies ramp together so that no junction to vref forward-biases
vsupply vdd 0 pwl(0 0 10u {vdd})
vreference vref_source 0 pwl(0 0 10u {vref})
rreference vref_source vref 50

* 500 kHz clock from 11 us, reset released halfway through a high phase
vclock clk_source 0 pulse(0 {vdd} 11u 2n 2n 998n 2u)
rclock clk_source clk 50
vreset rst 0 pwl(0 {vdd} 30.5u {vdd} 30.502u 0)
vtest test 0 {test*vdd}
vtsel tsel 0 {tsel*vdd}

* sensor with 10 pF of cable on each pin
csensor1 s1 sc {csensor1}
csensor2 s2 sc {csensor2}
ccable1 s1 0 10p
ccable2 s2 0 10p
ccablec sc 0 10p

xdut vdd 0 vref clk rst test tsel s1 s2 sc y moorc
xload y 0 0 vdd vdd ybar sky130_fd_sc_hd__inv_1

* Device bypass and the klu solver, with the default tolerances. Looser tolerances, the trapezoidal rule and a
* 100 ns step limit in the quiet part of each phase each read comparator inputs of 15 to 166 mV the wrong way at
* some corner.
.option bypass=1 klu

.control
set num_threads=1
save v(clk) v(rst) v(y) v(xdut.xfront.o1) v(xdut.o2) v(xdut.vcmo) v(xdut.st) i(vsupply) i(vreference)
tran 20n 543.5u
rusage all
write modulator.raw v(clk) v(rst) v(y) v(xdut.xfront.o1) v(xdut.o2) v(xdut.vcmo) v(xdut.st) i(vsupply) i(vreference)
.endc
.end
