* test pair ratios from the charge that each drive plate delivers into the common plate, held at a fixed level
.include ../circuits/testcaps.spice
.param pair=0 level=0.55

vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vtest test 0 {vdd}
vselect tsel 0 {pair*vdd}
vrest vcmg 0 {level}
vhold g 0 {level}
vsensor sc 0 {level}
vpin1 s1 0 0
vpin2 s2 0 0

* d1 falls from vref as c1 does after a one, then d2 rises to vref as c2 does for a zero
vdrive1 d1 0 pwl(0 {vref} 200n {vref} 205n 0)
vdrive2 d2 0 pwl(0 0 700n 0 705n {vref})
xdut d1 d2 g s1 s2 sc test tsel vcmg vref vdd 0 testcaps

* charge into the held plate, integrated on a 1 nF meter (1 mV is 1 pC). The resistor carries the leakage
* at the hot corners, and its time constant of 1000 s leaves the meter's own decay below 0.001 ppm.
fmeter 0 meter vhold 1
cmeter meter 0 1n
rmeter meter 0 1e12

.control
set num_threads=1
save v(meter) v(vref)
* meas keeps seven digits, too few for a few pC on a meter that leakage holds near -260 V at the hot corners,
* so the levels are read from a 1 ns grid
tran 1n 1.2u 0 2n
linearize v(meter) v(vref)
let equal_level = v(vref)[100]
let equal_start = v(meter)[190]
let equal_middle = v(meter)[690]
let equal_end = v(meter)[1190]
let equal_c1_pf = 1e3 * abs(equal_middle - equal_start) / equal_level
let equal_c2_pf = 1e3 * abs(equal_end - equal_middle) / equal_level
let equal_pair_ppm = 1e6 * (equal_c2_pf / (equal_c1_pf + equal_c2_pf) - 0.5)
* the next analysis starts a new plot, and a variable keeps only six digits, so the ratio is taken here
set equal_ppm = "$&equal_pair_ppm"
set equal_c1 = "$&equal_c1_pf"
set equal_c2 = "$&equal_c2_pf"

alterparam pair=1
reset
tran 1n 1.2u 0 2n
linearize v(meter) v(vref)
let gain_level = v(vref)[100]
let gain_start = v(meter)[190]
let gain_middle = v(meter)[690]
let gain_end = v(meter)[1190]
let gain_c1_pf = 1e3 * abs(gain_middle - gain_start) / gain_level
let gain_c2_pf = 1e3 * abs(gain_end - gain_middle) / gain_level

* ppm of full scale
let equal_c1_pf = $equal_c1
let equal_c2_pf = $equal_c2
let equal_pair_ppm = $equal_ppm
let gain_pair_ppm = 1e6 * (gain_c2_pf / (gain_c1_pf + gain_c2_pf) - 4.5 / 9.5)
print equal_pair_ppm gain_pair_ppm equal_c1_pf equal_c2_pf gain_c1_pf gain_c2_pf
.endc
.end
