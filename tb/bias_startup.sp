bias start-up from a 10 us supply ramp

.include ../circuits/bias.spice

Vdd vdd 0 PWL(0 0 10u {vdd})
XDUT vdd 0 ib1 ib2 vcmi vcmg vcmo bias

* ota bias diodes
Vib1 d1 ib1 0
Vib2 d2 ib2 0
XPD1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate and plate loads
Cvcmi vcmi 0 3p
Cvcmg vcmg 0 6p
Cvcmo vcmo 0 3p

* gear integration, because trapezoidal ringing on the ramp reads as a few percent on ib1
.option method=gear

.control
set num_threads=1
save i(vib1) v(vcmi) v(vcmg) v(vcmo)
tran 10n 80u 0 20n

meas tran ib_end avg i(vib1) from=70u to=80u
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

let t95_us = 1e6 * (t_low + (t_high - t_low) * (t_high gt t_low))
let ib1_ua = 1e6 * ib_end
print t95_us ib1_ua
.endc

.end
