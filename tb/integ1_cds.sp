* first integrator, level of the common plate with two hold capacitors and with one
.include ../circuits/integ1.spice
.include ../circuits/integ2.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vreference vref_source 0 pwl(0 0 10u {vref})
rreference vref_source vref 50
vclock clk_source 0 pulse(0 {vdd} 11u 2n 2n 998n 2u)
rclock clk_source clk 50
vreset rst 0 pwl(0 {vdd} 30.5u {vdd} 30.502u 0)

* decisions forced to 1, 0, 1, 0 from the cycle that starts at 33 us
vdecide decide_source 0 pulse(0 {vdd} 12u 2n 2n 1.998u 4u)
rdecide decide_source decide 1k

* improved cds: each hold capacitor serves its own decision
xbias2 vdd 0 ib1a ib2a vcmia vcmga vcmoa bias
xclock2 clk rst decide p1a p1ba p1ea p2a p2ba p2ea sta h1a h2a u1a u1ba l1a u2a u2ba l2a rsa rsba ya ypa vdd 0 clockgen
xfirst2 s1a s2a sca o1a vref vcmia vcmga vcmoa p1ea p2ea h1a h2a u1a u1ba l1a u2a u2ba l2a rsa rsba ib1a vdd 0 integ1
xsecond2 o1a o2a vcmia vcmoa p1a p1ba p2a p2ba p1ea p2ea rsa rsba ib2a vdd 0 integ2
xquantizer2 o2a vcmoa sta qa qba vdd 0 comparator
csensor1a s1a sca 6p
csensor2a s2a sca 4p
ccable1a s1a 0 10p
ccable2a s2a 0 10p
ccableca sca 0 10p

* simple cds: one hold capacitor samples in every phase 1 and floats in every phase 2
xbias1 vdd 0 ib1b ib2b vcmib vcmgb vcmob bias
xclock1 clk rst decide p1b p1bb p1eb p2b p2bb p2eb stb h1unused h2unused u1b u1bb l1b u2b u2bb l2b rsb rsbb yb ypb vdd 0 clockgen
xeither p1eb p2eb 0 0 vdd vdd h1b sky130_fd_sc_hd__or2_1
xfirst1 s1b s2b scb o1b vref vcmib vcmgb vcmob p1eb p2eb h1b 0 u1b u1bb l1b u2b u2bb l2b rsb rsbb ib1b vdd 0 integ1
xsecond1 o1b o2b vcmib vcmob p1b p1bb p2b p2bb p1eb p2eb rsb rsbb ib2b vdd 0 integ2
xquantizer1 o2b vcmob stb qb qbb vdd 0 comparator
csensor1b s1b scb 6p
csensor2b s2b scb 4p
ccable1b s1b 0 10p
ccable2b s2b 0 10p
ccablecb scb 0 10p
cunused1 h1unused 0 40f
cunused2 h2unused 0 40f

.control
save v(sca) v(scb)
tran 5n 48.5u

* pattern 1, 0, 1 ends in the cycle from 45 us; the hold capacitor of y = 1 was last sampled in the cycle from 43 us
meas tran two_sampled find v(sca) at=43.99u
meas tran two_transfer find v(sca) at=46.99u
meas tran one_sampled find v(scb) at=45.99u
meas tran one_transfer find v(scb) at=46.99u
let g_two_uv = 1e6 * (two_transfer - two_sampled)
let g_one_uv = 1e6 * (one_transfer - one_sampled)
let cds_gain = abs(g_one_uv) / abs(g_two_uv)
print g_two_uv g_one_uv cds_gain
.endc
.end
