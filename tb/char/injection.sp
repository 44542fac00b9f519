* first integrator, charge injected per cycle: sensor pins driven at vref without the sensor (test=0), or the equal test pair at vref = 0 (test=1)
.include ../../circuits/integ1.spice
.include ../../circuits/integ2.spice
.include ../../circuits/moorc.spice

.param test=0

vsupply vdd 0 pwl(0 0 10u {vdd})
* the clock starts at 27 us, because the references settle without it and reset needs two cycles
vclock clk_source 0 pulse(0 {vdd} 27u 2n 2n 998n 2u)
rclock clk_source clk 50
vreset rst 0 pwl(0 {vdd} 30.5u {vdd} 30.502u 0)
vtest test 0 {test*vdd}

* The sensor's capacitors are left out, so that its drive plates swing between vss and vref as in operation
* while o1 moves by the injected charge alone. The test pair cannot be taken out, so test mode runs with vref
* at 0 instead.
vreference vref_source 0 pwl(0 0 10u {vref*(1-test)})
rreference vref_source vref 50

* decisions 1, 1, 0, 0 from the cycle that starts at 33 us, changed 6 ns after the clock rises
vdecide decide_source 0 pulse(0 {vdd} 9.006u 2n 2n 3.998u 8u)
rdecide decide_source decide 1k

* sensor pins with their cable alone
xdut vdd 0 vref clk rst test 0 s1 s2 sc decide o2 vcmo st y moorc_frontend
ccable1 s1 0 10p
ccable2 s2 0 10p
ccablec sc 0 10p

.option klu

.control
set num_threads=1
save v(xdut.o1) v(xdut.a1) v(xdut.vcmg) v(vcmo) v(xdut.vcmi)
tran 20n 57u

* o1 change over each kind (y[n-1], y[n]), cycles from 41 and from 49 us, end of phase 2
let cycle = 41u
foreach kind 01 11 10 00
  let before_at = cycle - 2n
  let end_at = cycle + 1.998u
  meas tran before_a_$kind find v(xdut.o1) at=$&before_at
  meas tran end_a_$kind find v(xdut.o1) at=$&end_at
  let before_at = before_at + 8u
  let end_at = end_at + 8u
  meas tran before_b_$kind find v(xdut.o1) at=$&before_at
  meas tran end_b_$kind find v(xdut.o1) at=$&end_at
  let injection_{$kind}_uv = 1e6 * (end_a_$kind - before_a_$kind + end_b_$kind - before_b_$kind) / 2
  let cycle = cycle + 2u
end
print injection_01_uv injection_11_uv injection_10_uv injection_00_uv

* levels at the end of phase 1 in the cycle from 49 us
meas tran level_vcmi find v(xdut.vcmi) at=49.995u
meas tran level_vcmg find v(xdut.vcmg) at=49.995u
meas tran level_vcmo find v(vcmo) at=49.995u
meas tran level_a find v(xdut.a1) at=49.995u
meas tran level_o1 find v(xdut.o1) at=49.995u
print level_vcmi level_vcmg level_vcmo level_a level_o1
.endc
.end
