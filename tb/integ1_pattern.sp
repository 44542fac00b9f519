* first integrator, charge error per cycle with periodic decisions at ratios 0.4, 0.6 and 0.5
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

* test mode until phase 1 of the cycle from 51 us
vtest test 0 pwl(0 {vdd} 51.5u {vdd} 51.502u 0)

* decisions, one line a section
* alternating from 31 us (equal test pair), 1 0 0 1 0 from 51 us (6:4 pF), 1 1 0 1 0 from 87 us (4:6 pF),
* 1 0 0 1 from 113 us (4:4 pF)
* Each section starts at the phase that keeps o1 between about vcmo - 0.15 V and vcmo + 0.2 V.
vbits bits 0 pwl(0 0
+ 32.5u 0 32.502u 1 34.5u 1 34.502u 0 36.5u 0 36.502u 1 38.5u 1 38.502u 0 40.5u 0 40.502u 1 42.5u 1 42.502u 0 44.5u 0 44.502u 1 46.5u 1 46.502u 0 48.5u 0 48.502u 1
+ 52.5u 1 52.502u 0 56.5u 0 56.502u 1 58.5u 1 58.502u 0 60.5u 0 60.502u 1 62.5u 1 62.502u 0 66.5u 0 66.502u 1 68.5u 1 68.502u 0 70.5u 0 70.502u 1 72.5u 1 72.502u 0
+ 76.5u 0 76.502u 1 78.5u 1 78.502u 0 80.5u 0 80.502u 1 82.5u 1 82.502u 0
+ 86.5u 0 86.502u 1 90.5u 1 90.502u 0 92.5u 0 92.502u 1 94.5u 1 94.502u 0 96.5u 0 96.502u 1 100.5u 1 100.502u 0 102.5u 0 102.502u 1 104.5u 1 104.502u 0 106.5u 0 106.502u 1 110.5u 1 110.502u 0
+ 112.5u 0 112.502u 1 114.5u 1 114.502u 0 118.5u 0 118.502u 1 122.5u 1 122.502u 0 126.5u 0 126.502u 1 130.5u 1 130.502u 0 134.5u 0 134.502u 1)
edecide decide_source 0 bits 0 {vdd}
rdecide decide_source decide 1k

* sensor, 6:4 pF until phase 1 of the cycle from 87 us, 4:6 pF until phase 1 of the cycle from 113 us, then 4:4 pF
* The sensor is off chip, so ideal switches move 2 pF from one side to the other. The open side floats
* behind 1e12 ohm and carries no charge.
vsixfour sixfour 0 pwl(0 1 87.5u 1 87.502u 0)
vfoursix foursix 0 pwl(0 0 87.5u 0 87.502u 1 113.5u 1 113.502u 0)
.model sensorswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
csensor1 s1 sc 4p
csensor2 s2 sc 4p
csensor1x s1x sc 2p
csensor2x s2x sc 2p
sside1 s1 s1x sixfour 0 sensorswitch
sside2 s2 s2x foursix 0 sensorswitch
ccable1 s1 0 10p
ccable2 s2 0 10p
ccablec sc 0 10p

xdut vdd 0 vref clk rst test 0 s1 s2 sc decide o2 vcmo st y moorc_frontend
xquantizer o2 vcmo st q qb vdd 0 comparator

.option klu

.control
set num_threads=1
save v(xdut.o1)
tran 20n 137.5u

* o1 at the end of phase 2
foreach cycle 37 39 41 47 49 65 67 69 71 73 75 77 79 81 83 85 91 93 95 97 99 101 103 105 107 109 111 119 121 123 125 127 129 131 133 135
  let at = ($cycle + 1.998) * 1u
  meas tran end_$cycle find v(xdut.o1) at=$&at
end

* charge error per cycle as a share of vref*(c1+c2)
* The drift is the change of the mean of o1 over a window of whole periods, so every phase of the
* pattern is read. It is divided by the sum of a mean y = 1 step and a mean y = 0 step from the first
* window. Three cycles are left after the change of ratio, because the hold capacitors keep the levels
* of the old one for two. Eight are left after the change of mode, because the idle pair's common node
* also moves onto vcmg then, and o1 at the end of the fourth cycle was still 2.4 mV off.
let test_drift = ((end_47 + end_49) - (end_39 + end_41)) / 2 / 4
let test_steps = (end_41 - end_39) - (end_39 - end_37)
let test_pair_pct = 100 * test_drift / test_steps

let first = (end_67 + end_69 + end_71 + end_73 + end_75) / 5
let second = (end_77 + end_79 + end_81 + end_83 + end_85) / 5
let ones = ((end_67 - end_65) + (end_71 - end_69)) / 2
let zeros = ((end_69 - end_67) + (end_73 - end_71) + (end_75 - end_73)) / 3
let pattern_040_pct = 100 * (second - first) / 5 / (ones - zeros)

let first = (end_93 + end_95 + end_97 + end_99 + end_101) / 5
let second = (end_103 + end_105 + end_107 + end_109 + end_111) / 5
let ones = ((end_93 - end_91) + (end_97 - end_95) + (end_99 - end_97)) / 3
let zeros = ((end_95 - end_93) + (end_101 - end_99)) / 2
let pattern_060_pct = 100 * (second - first) / 5 / (ones - zeros)

let first = (end_121 + end_123 + end_125 + end_127) / 4
let second = (end_129 + end_131 + end_133 + end_135) / 4
let ones = ((end_121 - end_119) + (end_127 - end_125)) / 2
let zeros = ((end_123 - end_121) + (end_125 - end_123)) / 2
let pattern_050_pct = 100 * (second - first) / 4 / (ones - zeros)

let pattern_040_trim_pct = pattern_040_pct - test_pair_pct
let pattern_060_trim_pct = pattern_060_pct - test_pair_pct
let pattern_050_trim_pct = pattern_050_pct - test_pair_pct
print test_pair_pct pattern_040_pct pattern_060_pct pattern_050_pct
print pattern_040_trim_pct pattern_060_trim_pct pattern_050_trim_pct

* spread of the five period changes
* A smooth drift moves every phase alike, while an upset in one cycle moves only the phases after it.
let changes = vector(5)
let changes[0] = end_77 - end_67
let changes[1] = end_79 - end_69
let changes[2] = end_81 - end_71
let changes[3] = end_83 - end_73
let changes[4] = end_85 - end_75
let pattern_040_spread_uv = (vecmax(changes) - vecmin(changes)) * 1e6
let changes[0] = end_103 - end_93
let changes[1] = end_105 - end_95
let changes[2] = end_107 - end_97
let changes[3] = end_109 - end_99
let changes[4] = end_111 - end_101
let pattern_060_spread_uv = (vecmax(changes) - vecmin(changes)) * 1e6
let changes = vector(4)
let changes[0] = end_129 - end_121
let changes[1] = end_131 - end_123
let changes[2] = end_133 - end_125
let changes[3] = end_135 - end_127
let pattern_050_spread_uv = (vecmax(changes) - vecmin(changes)) * 1e6
print pattern_040_spread_uv pattern_060_spread_uv pattern_050_spread_uv
.endc
.end
