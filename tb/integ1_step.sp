* first integrator, settling of a full step with 6 pF on each plate
.include ../circuits/integ1.spice
.include ../circuits/integ2.spice
.include ../circuits/moorc.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vreference vref_source 0 pwl(0 0 10u {vref})
rreference vref_source vref 50
vclock clk_source 0 pulse(0 {vdd} 11u 2n 2n 998n 2u)
rclock clk_source clk 50
vreset rst 0 pwl(0 {vdd} 30.5u {vdd} 30.502u 0)

* decisions forced to 1, 0, 1, 0 from the cycle that starts at 33 us
vdecide decide_source 0 pulse(0 {vdd} 12u 2n 2n 1.998u 4u)
rdecide decide_source decide 1k

* both sensor capacitors at 6 pF, so c1 is precharged for the y = 1 step and c2 drives the y = 0 step
xdut vdd 0 vref clk rst 0 0 s1 s2 sc decide o2 vcmo st y moorc_frontend
xquantizer o2 vcmo st q qb vdd 0 comparator
csensor1 s1 sc 6p
csensor2 s2 sc 6p
ccable1 s1 0 10p
ccable2 s2 0 10p
ccablec sc 0 10p

.control
save v(xdut.o1) v(xdut.p2) v(vdd)
tran 5n 49.5u
meas tran supply find v(vdd) at=40u
let half = supply / 2

* y = 1 in the cycle from 45 us, y = 0 in the cycle from 47 us
meas tran one_start when v(xdut.p2)=$&half rise=1 from=45.5u to=46.5u
meas tran one_before find v(xdut.o1) at=45.99u
meas tran one_final find v(xdut.o1) at=46.998u
meas tran zero_start when v(xdut.p2)=$&half rise=1 from=47.5u to=48.5u
meas tran zero_before find v(xdut.o1) at=47.99u
meas tran zero_final find v(xdut.o1) at=48.998u

* last entry into 0.05 % of each step
let one_band = 5e-4 * abs(one_final - one_before)
let zero_band = 5e-4 * abs(zero_final - zero_before)
let one_error = abs(v(xdut.o1) - one_final) - one_band
let zero_error = abs(v(xdut.o1) - zero_final) - zero_band
meas tran one_settled when one_error=0 fall=last from=46u to=46.998u
meas tran zero_settled when zero_error=0 fall=last from=48u to=48.998u
let settle_one_us = (one_settled - one_start) * 1e6
let settle_zero_us = (zero_settled - zero_start) * 1e6
let step_one_v = one_final - one_before
let step_zero_v = zero_final - zero_before
let settle_us = settle_one_us
if settle_zero_us > settle_one_us
  let settle_us = settle_zero_us
end
print settle_us settle_one_us settle_zero_us step_one_v step_zero_v
.endc
.end
