bias start-up from a 10 us supply ramp, loaded by both otas and the plates of the modulator

.include ../circuits/bias.spice
.include ../circuits/ota_ab.spice
.include ../circuits/integ2.spice

Vdd vdd 0 PWL(0 0 10u {vdd})
XDUT vdd 0 ib1 ib2 vcmi vcmi vcmg vcmg vcmo vcmo bias

* first ota in unity gain, as reset holds it through start-up
Vib1 bias1 ib1 0
Vib2 bias2 ib2 0
Xota1 vcmi out1 out1 bias1 vdd 0 ota_ab

* phases and reset in the timing of the whole runs
* phase 2 is on while the supply ramps, the clock starts at 11 us and reset ends at 30.5 us
Vphase1 k1 0 pulse(0 1 11.025u 2n 2n 0.975u 2u)
Vphase2 k2 0 pulse(1 0 11.003u 2n 2n 1.02u 2u)
Vreset kr 0 pwl(0 1 30.5u 1 30.502u 0)
Bp1 p1 0 V = v(vdd) * v(k1)
Bp1b p1b 0 V = v(vdd) * (1 - v(k1))
Bp2 p2 0 V = v(vdd) * v(k2)
Bp2b p2b 0 V = v(vdd) * (1 - v(k2))
Brs rs 0 V = v(vdd) * v(kr)
Brsb rsb 0 V = v(vdd) * (1 - v(kr))

* second integrator with its own ota
* In reset its input capacitors take charge from vcmo in every cycle and hand it to o1, which sits at vcmi
* until reset ends, so vcmo carries a mean load of about 0.25 uA. Afterwards o1 swings about vcmo and that
* load averages out, which o1 held at vcmo stands for.
Bo1 o1 0 V = v(kr) * v(out1) + (1 - v(kr)) * v(vcmo)
Xsecond o1 a2 o2 a2 o2 vcmi vcmo p1 p1b p2 p2b p1 p2 rs rsb bias2 vdd 0 integ2

* plates of the first integrator in reset
* Reset ties node a to the ota output, so the plates that face a sit on out1. cf1 hangs on vcmo until reset
* ends, and vcmg carries the common plate (sensor, cable, hold capacitor and wire).
Scf1 vcmo right rs 0 reset_switch
Ccf1 right out1 30p
Cplate vcmg 0 20p
Chold vcmg out1 4p
Cwire_g vcmg 0 30f
.model reset_switch sw vt=0.9 vh=0.1 ron=300 roff=1e12

.control
set num_threads=1
save i(vib1) i(vib2) v(vcmi) v(vcmg) v(vcmo) v(vdd)
tran 10n 80u 0 20n
wrdata bias_startup_wave.txt i(vib1) v(vdd)

meas tran ib_end avg i(vib1) from=70u to=80u
meas tran ib2_end avg i(vib2) from=70u to=80u
meas tran vcmi_v avg v(vcmi) from=70u to=80u
meas tran vcmg_v avg v(vcmg) from=70u to=80u
meas tran vcmo_v avg v(vcmo) from=70u to=80u
meas tran vcmo_release find v(vcmo) at=30.5u

* a final current under 2 uA means that the core never started, so the level is put out of reach and
* t_low fails rather than timing noise near zero
let level = ib_end
if ib_end < 2u
  let level = 1
end

* the current is zero before the supply rises, so the first nanosecond is marked outside the band on
* both sides and each level has at least one crossing
let start = time lt 1n
let low = i(vib1) / level
let high = low + 2 * start
meas tran t_low when low=0.95 cross=last
meas tran t_high when high=1.05 cross=last

* references within 5 mV of their final levels, from the start of the ramp
* Once the clock runs they are read in the last 0.1 us of each phase, because every phase edge kicks them.
let position = time - 1u * floor(time / 1u)
let late = (position gt 0.9u) or (time lt 11u)
let vcmi_error = (abs(v(vcmi) - vcmi_v) - 5m) * late - 1m * (1 - late) + start
let vcmg_error = (abs(v(vcmg) - vcmg_v) - 5m) * late - 1m * (1 - late) + start
let vcmo_error = (abs(v(vcmo) - vcmo_v) - 5m) * late - 1m * (1 - late) + start
meas tran vcmi_settled when vcmi_error=0 cross=last
meas tran vcmg_settled when vcmg_error=0 cross=last
meas tran vcmo_settled when vcmo_error=0 cross=last

let t95_us = 1e6 * (t_low + (t_high - t_low) * (t_high gt t_low))
let ib1_ua = 1e6 * ib_end
let ib2_ua = 1e6 * ib2_end
let vcmi_settle_us = 1e6 * vcmi_settled
let vcmg_settle_us = 1e6 * vcmg_settled
let vcmo_settle_us = 1e6 * vcmo_settled
let vcmo_reset_mv = 1e3 * (vcmo_release - vcmo_v)
print t95_us ib1_ua ib2_ua vcmi_settle_us vcmg_settle_us vcmo_settle_us vcmo_reset_mv
.endc

.end
