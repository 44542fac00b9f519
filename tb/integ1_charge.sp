* first integrator, residual charge per cycle with alternating decisions
.include ../circuits/integ1.spice
.include ../circuits/integ2.spice
.include ../circuits/moorc.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vreference vref_source 0 pwl(0 0 10u {vref})
rreference vref_source vref 50
* the clock starts at 27 us, because the references settle without it and reset needs two cycles
vclock clk_source 0 pulse(0 {vdd} 27u 2n 2n 998n 2u)
rclock clk_source clk 50
vreset rst 0 pwl(0 {vdd} 30.5u {vdd} 30.502u 0)
vhigh high 0 {vdd}

* decisions forced to 1, 0, 1, 0 from the cycle that starts at 33 us
* They change 6 ns after the clock rises, about when the comparator would. Changed at the falling edge, a
* decision could race through the y register while its clocks are skewed.
vdecide decide_source 0 pulse(0 {vdd} 13.006u 2n 2n 1.998u 4u)
rdecide decide_source decide 1k

* equal test pair, with the sensor pins left open
xtest vdd 0 vref clk rst high 0 s1t s2t sct decide o2t vcmot stt yt moorc_frontend
xtestq o2t vcmot stt qt qbt vdd 0 comparator
ctestpin1 s1t 0 10p
ctestpin2 s2t 0 10p
ctestpinc sct 0 10p

.option klu

.control
set num_threads=1
save v(xtest.o1)
tran 20n 66u

* states at the end of phase 2, from the cycle that starts at 39 us, over 6 pairs of cycles
meas tran test_first find v(xtest.o1) at=40.998u
meas tran test_second find v(xtest.o1) at=42.998u
meas tran test_third find v(xtest.o1) at=44.998u
meas tran test_last find v(xtest.o1) at=64.998u

* charge per cycle as a share of vref*(c1+c2): drift per pair over twice the sum of the two steps
let test_steps = abs(test_second - test_first) + abs(test_third - test_second)
let charge_error_pct = 100 * (test_last - test_first) / 6 / (2 * test_steps)
print charge_error_pct
.endc
.end
