* first integrator, change of o1 seen by the floating hold capacitor, with two hold capacitors and with one
.include ../circuits/integ1.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vreference vref_source 0 pwl(0 0 10u {vref})
rreference vref_source vref 50
vclock clk_source 0 pulse(0 {vdd} 11u 2n 2n 998n 2u)
rclock clk_source clk 50
vreset rst 0 pwl(0 {vdd} 30.5u {vdd} 30.502u 0)

* decisions forced to 1, 0, 1, 0 from the cycle that starts at 33 us
* They change 6 ns after the clock rises, about when the comparator would. Changed at the falling edge, a
* decision could race through the y register while its clocks are skewed.
vdecide decide_source 0 pulse(0 {vdd} 13.006u 2n 2n 1.998u 4u)
rdecide decide_source decide 1k
xclock clk rst decide p1 p1b p1e p2 p2b p2e st h1 h2 u1 u1b l1 u2 u2b l2 rs rsb y yp vdd 0 clockgen
cload_p1 p1 0 40f
cload_p1b p1b 0 40f
cload_p2 p2 0 40f
cload_p2b p2b 0 40f
cload_st st 0 60f
cload_yp yp 0 10f
cload_y y 0 20f

* improved cds: each hold capacitor serves its own decision
xbiastwo vdd 0 ib1two ib2two vcmitwo vcmitwo vcmgtwo vcmgtwo vcmotwo vcmotwo bias
xfirsttwo s1two s2two sctwo atwo o1two atwo o1two vref vcmitwo vcmgtwo vcmotwo p1e p2e h1 h2 u1 u1b l1 u2 u2b l2 rs rsb ib1two vdd 0 integ1
csensor1two s1two sctwo 6p
csensor2two s2two sctwo 4p
ccable1two s1two 0 10p
ccable2two s2two 0 10p
ccablectwo sctwo 0 10p
cnexttwo o1two 0 1.5p

* simple cds: one hold capacitor samples in every phase 1 and floats in every phase 2
xbiasone vdd 0 ib1one ib2one vcmione vcmione vcmgone vcmgone vcmoone vcmoone bias
xeither p1e p2e 0 0 vdd vdd hone sky130_fd_sc_hd__or2_1
xfirstone s1one s2one scone aone o1one aone o1one vref vcmione vcmgone vcmoone p1e p2e hone 0 u1 u1b l1 u2 u2b l2 rs rsb ib1one vdd 0 integ1
csensor1one s1one scone 6p
csensor2one s2one scone 4p
ccable1one s1one 0 10p
ccable2one s2one 0 10p
ccablecone scone 0 10p
cnextone o1one 0 1.5p

* the finite-gain residue on the common plate is the change of o1 since the floating capacitor sampled,
* divided by the ota gain (High-Accuracy Circuits for On-Chip Capacitor Ratio Testing and Sensor Readout,
* Section 5.1); the sampling instant is read off each channel's enable
.option klu

.control
set num_threads=1
save v(sctwo) v(scone) v(o1two) v(o1one) v(h1) v(hone) v(vdd)
tran 5n 47.2u
meas tran supply find v(vdd) at=40u
let half = supply / 2

* pattern 1, 0, 1 ends in the cycle from 45 us
meas tran two_sampled when v(h1)=$&half fall=last from=40u to=46.01u
meas tran one_sampled when v(hone)=$&half fall=last from=40u to=46.01u
meas tran two_before find v(o1two) at=$&two_sampled
meas tran one_before find v(o1one) at=$&one_sampled
meas tran two_after find v(o1two) at=46.99u
meas tran one_after find v(o1one) at=46.99u
meas tran two_plate_sampled find v(sctwo) at=$&two_sampled
meas tran one_plate_sampled find v(scone) at=$&one_sampled
meas tran two_plate_transfer find v(sctwo) at=46.99u
meas tran one_plate_transfer find v(scone) at=46.99u
let o1_step_two_mv = 1e3 * (two_after - two_before)
let o1_step_one_mv = 1e3 * (one_after - one_before)
let g_two_uv = 1e6 * (two_plate_transfer - two_plate_sampled)
let g_one_uv = 1e6 * (one_plate_transfer - one_plate_sampled)
let cds_gain = abs(o1_step_one_mv) / abs(o1_step_two_mv)
print o1_step_two_mv o1_step_one_mv g_two_uv g_one_uv cds_gain
.endc
.end
