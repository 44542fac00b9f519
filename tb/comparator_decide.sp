* comparator alone, with the clock generator, deciding inputs of 2 mV of alternating sign
.param amplitude=2m

vsupply vdd 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclock clk_source clk 50
vreset rst 0 pwl(0 {vdd} 4.5u {vdd} 4.502u 0)
vcommon vcmo 0 {vdd/2}

* positive in the cycles that start at 5, 9, 13 us and so on, changing in the middle of phase 2
vinput o2 vcmo pulse({-amplitude} {amplitude} 4.5u 100n 100n 1.9u 4u)

xclock clk rst q p1 p1b p1e p2 p2b p2e st h1 h2 u1 u1b l1 u2 u2b l2 rs rsb y yp vdd 0 clockgen
xdut o2 vcmo st q qb vdd 0 comparator
cload_p1e p1e 0 250f
cload_p2e p2e 0 150f
cload_y y 0 20f

.option klu

.control
set num_threads=1
save v(y) v(vdd)
tran 20n 47u
meas tran supply find v(vdd) at=6u
let errors = 0
let cycle = 0
let expected = 0
* the first cycle after reset still holds y at 0, so judging starts in the cycle from 7 us
while cycle < 20
  let at = 7.5u + 2u * cycle
  meas tran level find v(y) at=$&at
  let errors = errors + (abs(level - expected) gt supply / 2)
  let expected = supply - expected
  let cycle = cycle + 1
end
let wrong_decisions = errors
print wrong_decisions
.endc
.end
