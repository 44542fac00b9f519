clockgen timing: phase gaps, strobe, register timing and decisions
.include ../circuits/clockgen.spice

* supply ramp, clock behind 50 ohm, reset for the first 20 us
Vdd vdd 0 PWL(0 0 10u {vdd})
Vss vss 0 0
Vclk clksrc 0 PULSE(0 {vdd} 1u 2n 2n 998n 2u)
Rclk clksrc clk 50
Vrst rst 0 PWL(0 0 10u {vdd} 20u {vdd} 20.002u 0)

* decisions 1 1 0 0, changing after the strobe as the comparator latch would
Vq q 0 PULSE(0 {vdd} 1.009u 1n 1n 3.999u 8u)

Xdut clk rst q p1 p1b p1e p2 p2b p2e st h1 h2 u1 u1b l1 u2 u2b l2 rs rsb y yp vdd vss clockgen

* switch and logic loads
Cp1e p1e 0 250f
Cp2e p2e 0 150f
Cu1 u1 0 150f
Cu1b u1b 0 150f
Cu2 u2 0 150f
Cu2b u2b 0 150f
Cl1 l1 0 80f
Cl2 l2 0 80f
Crs rs 0 300f
Crsb rsb 0 300f
Cp1 p1 0 40f
Cp1b p1b 0 40f
Cp2 p2 0 40f
Cp2b p2b 0 40f
Ch1 h1 0 40f
Ch2 h2 0 40f
Cst st 0 60f
Cy y 0 20f
Cyp yp 0 10f

* inverter on y, sized as the smallest kit standard-cell inverter
XMyn yload y 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMyp yload y vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tight truncation error, so that 2 ns steps still place each edge to 0.1 ns
.option trtol=1
.tran 2n 42u

.option klu

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(p1) v(p1e) v(p2) v(p2e) v(st) v(y) v(yp) v(rs) v(xdut.yclk) i(vdd)
run

* thresholds at half the supply
meas tran vsupply find v(vdd) at=24u
let half = vsupply/2

* phases, in the cycle that starts at 25 us
meas tran gap12 trig v(p2) val=$&half fall=1 td=24.9u targ v(p1) val=$&half rise=1 td=24.9u
meas tran gap21 trig v(p1) val=$&half fall=1 td=25.9u targ v(p2) val=$&half rise=1 td=25.9u
meas tran lead2 trig v(p2e) val=$&half fall=1 td=24.9u targ v(p2) val=$&half fall=1 td=24.9u
meas tran lead1 trig v(p1e) val=$&half fall=1 td=25.9u targ v(p1) val=$&half fall=1 td=25.9u
meas tran strobe trig v(p2) val=$&half fall=1 td=24.9u targ v(st) val=$&half rise=1 td=24.9u
meas tran ready trig v(xdut.yclk) val=$&half rise=1 td=24.9u targ v(p1) val=$&half rise=1 td=24.9u
meas tran unstrobe trig v(st) val=$&half fall=1 td=25.9u targ v(p2) val=$&half rise=1 td=25.9u
let gap12_ns = gap12*1e9
let gap21_ns = gap21*1e9
let lead2_ns = lead2*1e9
let lead1_ns = lead1*1e9
let strobe_ns = strobe*1e9
let ready_ns = ready*1e9
let unstrobe_ns = unstrobe*1e9
print gap12_ns gap21_ns lead2_ns lead1_ns strobe_ns ready_ns unstrobe_ns

* decisions in the middle of phase 1 of eight cycles
meas tran yd1 find v(y) at=25.5u
meas tran yd2 find v(y) at=27.5u
meas tran yd3 find v(y) at=29.5u
meas tran yd4 find v(y) at=31.5u
meas tran yd5 find v(y) at=33.5u
meas tran yd6 find v(y) at=35.5u
meas tran yd7 find v(y) at=37.5u
meas tran yd8 find v(y) at=39.5u
meas tran qd0 find v(q) at=23.5u
meas tran qd1 find v(q) at=25.5u
meas tran qd2 find v(q) at=27.5u
meas tran qd3 find v(q) at=29.5u
meas tran qd4 find v(q) at=31.5u
meas tran qd5 find v(q) at=33.5u
meas tran qd6 find v(q) at=35.5u
meas tran qd7 find v(q) at=37.5u
meas tran qd8 find v(q) at=39.5u
meas tran ypd1 find v(yp) at=25.5u
meas tran ypd2 find v(yp) at=27.5u
meas tran ypd3 find v(yp) at=29.5u
meas tran ypd4 find v(yp) at=31.5u
meas tran ypd5 find v(yp) at=33.5u
meas tran ypd6 find v(yp) at=35.5u
meas tran ypd7 find v(yp) at=37.5u
meas tran ypd8 find v(yp) at=39.5u
let y_errors = (abs(yd1-qd1) gt half) + (abs(yd2-qd2) gt half) + (abs(yd3-qd3) gt half) + (abs(yd4-qd4) gt half)
let y_errors = y_errors + (abs(yd5-qd5) gt half) + (abs(yd6-qd6) gt half) + (abs(yd7-qd7) gt half) + (abs(yd8-qd8) gt half)
let yp_errors = (abs(ypd1-qd0) gt half) + (abs(ypd2-qd1) gt half) + (abs(ypd3-qd2) gt half) + (abs(ypd4-qd3) gt half)
let yp_errors = yp_errors + (abs(ypd5-qd4) gt half) + (abs(ypd6-qd5) gt half) + (abs(ypd7-qd6) gt half) + (abs(ypd8-qd7) gt half)
print y_errors yp_errors

* reset, while q is high late in the ramp and after it
meas tran yrst find v(y) at=19.5u
meas tran yprst find v(yp) at=19.5u
meas tran qrst find v(q) at=19.5u
meas tran rsrst find v(rs) at=19.5u
meas tran rsrun find v(rs) at=21.5u
let reset_errors = (yrst gt half) + (yprst gt half) + (qrst lt half) + (rsrst lt half) + (rsrun gt half)
print reset_errors

* supply current over eight cycles after reset
meas tran idd_avg avg i(vdd) from=24u to=40u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc

.end
