bias start-up from a 10 us supply ramp, loaded by both otas and the plates of the modulator

.include ../circuits/bias.spice
.include ../circuits/ota_ab.spice

Vdd vdd 0 PWL(0 0 10u {vdd})
XDUT vdd 0 ib1 ib2 vcmi vcmg vcmo bias

* both otas in unity gain, as reset holds them through start-up
Vib1 bias1 ib1 0
Vib2 bias2 ib2 0
Xota1 vcmi out1 out1 bias1 vdd 0 ota_ab
Xota2 vcmi out2 out2 bias2 vdd 0 ota_ab

* plate loads in phase 1 of reset
* Reset ties node a of each integrator to its ota output, so the plates that face a sit on out1 and out2.
* vcmo carries cf1 and cf2 through the reset switches, vcmg the common plate (sensor, cable, hold
* capacitor and wire), and the input capacitors of the second integrator sit between vcmo, vcmi and o1.
Ccf1 vcmo out1 30p
Ccf2 vcmo out2 1.5p
Csample2a vcmo vcmi 1p
Csample2b vcmi out1 0.5p
Cplate vcmg 0 20p
Chold vcmg out1 4p
Cwire_g vcmg 0 30f
Cwire_o2 out2 0 50f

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
let vcmi_error = abs(v(vcmi) - vcmi_v) - 5m + start
let vcmg_error = abs(v(vcmg) - vcmg_v) - 5m + start
let vcmo_error = abs(v(vcmo) - vcmo_v) - 5m + start
meas tran vcmi_settled when vcmi_error=0 cross=last
meas tran vcmg_settled when vcmg_error=0 cross=last
meas tran vcmo_settled when vcmo_error=0 cross=last

let t95_us = 1e6 * (t_low + (t_high - t_low) * (t_high gt t_low))
let ib1_ua = 1e6 * ib_end
let ib2_ua = 1e6 * ib2_end
let vcmi_settle_us = 1e6 * vcmi_settled
let vcmg_settle_us = 1e6 * vcmg_settled
let vcmo_settle_us = 1e6 * vcmo_settled
print t95_us ib1_ua ib2_ua vcmi_settle_us vcmg_settle_us vcmo_settle_us
.endc

.end
