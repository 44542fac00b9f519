* moorc with vref up 100 us before vdd, against a run whose supplies ramp together
.include ../circuits/integ2.spice
.include ../circuits/moorc.spice

.param test=0 tsel=0
.param csensor1=5.5p csensor2=4.5p
.param delay=100u rise=10u top={vdd} clock=1 release=130.5u

* vref ramps from 0, vdd after the delay from a source behind 10 ohm
vsupply vdd_source 0 pwl(0 0 {delay} 0 {delay+rise} {top})
rsupply vdd_source vdd 10
vreference vref_source 0 pwl(0 0 10u {vref})
rreference vref_source vref 50

* clk and rst come from the domain of vdd, so they stay low until it rises. The clock runs from 1 us, and
* reset ends 20 us after vdd is up, in the same phase as in the whole runs.
vphase kclk 0 pulse(0 {clock} 1u 2n 2n 998n 2u)
bclock clk_source 0 V = v(vdd_source) * v(kclk)
rclock clk_source clk 50
vrelease krst 0 pwl(0 1 {release} 1 {release+2n} 0)
breset rst 0 V = v(vdd_source) * v(krst)
vtest test 0 {test*vdd}
vtsel tsel 0 {tsel*vdd}

* sensor with 10 pF of cable on each pin
csensor1 s1 sc {csensor1}
csensor2 s2 sc {csensor2}
ccable1 s1 0 10p
ccable2 s2 0 10p
ccablec sc 0 10p

xdut vdd 0 vref clk rst test tsel s1 s2 sc y moorc
xload y 0 0 vdd vdd ybar sky130_fd_sc_hd__inv_1

.option klu

.control
set num_threads=1
save v(vdd) v(xdut.vcmo) i(vsupply) i(vreference)
tran 20n 150u
let iref = -i(vreference)
let iref_abs = abs(iref)
let idd = -i(vsupply)

* the ramp charges the sensor and its cable through the drive pull-ups, so its current is kept apart from
* what flows once vref is steady
meas tran iref_ramp_peak max iref_abs from=0 to=20u
meas tran iref_peak max iref_abs from=20u to=100u
meas tran iref_mean avg iref from=20u to=100u
meas tran vdd_back max v(vdd) from=0 to=100u
meas tran idd_first avg idd from=120.5u to=130.5u
meas tran vcmo_first find v(xdut.vcmo) at=130.5u
let iref_ramp_peak_ua = 1e6 * iref_ramp_peak
let iref_peak_ua = 1e6 * iref_peak
let iref_mean_ua = 1e6 * iref_mean
let idd_ua = 1e6 * idd_first
set first = ( "$&iref_ramp_peak_ua" "$&iref_peak_ua" "$&iref_mean_ua" "$&vdd_back" "$&idd_ua" "$&vcmo_first" )

alterparam delay=0
alterparam release=30.5u
reset
tran 20n 50u
let idd = -i(vsupply)
meas tran idd_normal avg idd from=20.5u to=30.5u
meas tran vcmo_normal find v(xdut.vcmo) at=30.5u
set second = ( "$&idd_normal" "$&vcmo_normal" )

* brown-out: vdd rises slowly to the lowest supply under a steady vref, clock stopped and reset high. Any
* switch that vref's well keeps half on must not find a path to vss while vdd passes through 0.6 to 1.1 V.
alterparam delay=20u
alterparam rise=1m
alterparam top=1.62
alterparam clock=0
alterparam release=2m
reset
tran 1u 1.02m
let iref_slow = abs(i(vreference))
meas tran iref_slow_peak max iref_slow from=20u to=1.02m
meas tran iref_slow_at max_at iref_slow from=20u to=1.02m
meas tran vdd_slow_at find v(vdd) at=iref_slow_at

* bias state as the supply current over the last five cycles of reset, and vcmo when reset ends, each
* against the run with the supplies together
let iref_ramp_peak_ua = $first[1]
let iref_peak_ua = $first[2]
let iref_mean_ua = $first[3]
let vdd_back_mv = 1e3 * $first[4]
let idd_ua = $first[5]
let idd_normal_ua = 1e6 * $second[1]
let idd_diff_pct = 100 * (idd_ua / idd_normal_ua - 1)
let vcmo_mv = 1e3 * ($first[6] - $second[2])
let iref_brownout_ua = 1e6 * iref_slow_peak
let vdd_brownout = vdd_slow_at
print iref_ramp_peak_ua iref_peak_ua iref_mean_ua vdd_back_mv idd_ua idd_normal_ua idd_diff_pct vcmo_mv
print iref_brownout_ua vdd_brownout
.endc
.end
