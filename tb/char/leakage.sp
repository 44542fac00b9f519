* first integrator, leakage out of a and out of the common plate g with every switch open, both held at their levels
.include ../../circuits/integ1.spice
.include ../../circuits/integ2.spice
.include ../../circuits/moorc.spice

.param test=0

vsupply vdd 0 pwl(0 0 10u {vdd})
vreference vref_source 0 pwl(0 0 10u {vref})
rreference vref_source vref 50
vtest test 0 {test*vdd}
xbias vdd 0 ib1 ib2 vcmi vcmi vcmg vcmg vcmo vcmo bias
rib2 ib2 vdd 100k

* a, g and o1 take vcmi, vcmg and vcmo as sampled at 38 us, because the references still creep and a
* source that followed them would add the charging of the plates to the leakage
.model sampler sw vt=0.5 vh=0.1 ron=1 roff=1e15
vsample sample 0 pwl(0 1 38u 1 38.002u 0)
sa vcmi held_a sample 0 sampler
sg vcmg held_g sample 0 sampler
so vcmo held_o sample 0 sampler
cheld_a held_a 0 10p
cheld_g held_g 0 10p
cheld_o held_o 0 10p
ea a_level 0 held_a 0 1
vleaka a_level a 0
eg g_level 0 held_g 0 1
vleakg g_level g 0
eo o1 0 held_o 0 1

* phase 1 and both hold switches close until 40 us, so that the floating plates start from the levels they
* have in operation, then every switch on a and g opens
vphase1 p1e 0 pwl(0 0 10u {vdd} 40u {vdd} 40.002u 0)
vhold1 h1 0 pwl(0 0 10u {vdd} 40u {vdd} 40.002u 0)
vhold2 h2 0 pwl(0 0 10u {vdd} 40u {vdd} 40.002u 0)
vphase2 p2e 0 0
vreset rs 0 0
vresetb rsb 0 pwl(0 0 10u {vdd})

* drive plates on vss
vup1 u1 0 0
vup1b u1b 0 pwl(0 0 10u {vdd})
vdown1 l1 0 pwl(0 0 10u {vdd})
vup2 u2 0 0
vup2b u2b 0 pwl(0 0 10u {vdd})
vdown2 l2 0 pwl(0 0 10u {vdd})

* the ota follows itself, off the network
xtest d1 d2 g s1 s2 sc test 0 vcmg vref vdd 0 testcaps
xfirst d1 d2 g a o1 follow follow vref vcmi vcmg vcmo p1e p2e h1 h2 u1 u1b l1 u2 u2b l2 rs rsb ib1 vdd 0 integ1
ccable1 s1 0 10p
ccable2 s2 0 10p
ccablec sc 0 10p

* In test mode the sensor pin sc is cut off from g and floats to a level that the operating point leaves
* undefined, which moved the subthreshold current of its switch by tens of percent. It is held at g's level.
ssensor sc held_g test 0 sampler

.option klu

.control
set num_threads=1
save i(vleaka) i(vleakg)
tran 20n 45u

* mean currents that the circuit draws out of each node, from the charge over 4 us
meas tran charge_a integ i(vleaka) from=41u to=45u
meas tran charge_g integ i(vleakg) from=41u to=45u
let leak_a_pa = charge_a / 4u * 1e12
let leak_g_pa = charge_g / 4u * 1e12
print leak_a_pa leak_g_pa
.endc
.end
