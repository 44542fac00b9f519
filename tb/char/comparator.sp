* comparator offset, input stepped by 0.5 mV a cycle through the second integrator's output impedance
vsupply vdd 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclock clk_source clk 50
vreset rst 0 pwl(0 {vdd} 4.5u {vdd} 4.502u 0)
xbias vdd 0 ib1 ib2 vcmi vcmi vcmg vcmg vcmo vcmo bias
rib1 ib1 vdd 100k
rib2 ib2 vdd 100k

* -4 mV in the cycle that starts at 7 us, changed in the middle of each phase 2
* The source resistance and the integrating capacitor stand for the second integrator, so that the
* kickback moves the input as it does in the loop.
bstep step 0 v = {-4m + 0.5m * floor(max(time - 6.5u, 0) / 2u)}
einput drive vcmo step 0 1
rdrive drive o2 2k
cdrive o2 0 1.5p

xclock clk rst q p1 p1b p1e p2 p2b p2e st h1 h2 u1 u1b l1 u2 u2b l2 rs rsb y yp vdd 0 clockgen
xdut o2 vcmo st q qb vdd 0 comparator
cload_p1e p1e 0 250f
cload_p2e p2e 0 150f
cload_y y 0 20f

.option klu

.control
set num_threads=1
save v(y) v(vdd)
tran 20n 44u
meas tran supply find v(vdd) at=6u

* first cycle whose decision is 1
* y is registered in the gap after its own strobe, so y read at 9.5 us holds the decision on the input of
* the 9 us strobe, -3.5 mV
let cycle = 0
let first_one = -1
while cycle < 17
  let at = 9.5u + 2u * cycle
  meas tran level find v(y) at=$&at
  if first_one < 0
    if level > supply / 2
      let first_one = cycle
    end
  end
  let cycle = cycle + 1
end
let offset_mv = -3.5 + 0.5 * first_one - 0.25
if first_one < 1
  let offset_mv = 1e3
end
print offset_mv
.endc
.end
