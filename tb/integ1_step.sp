* first integrator, settling of each kind of step with 6 pF on each plate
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

* decisions forced to 1, 1, 0, 0 from the cycle that starts at 33 us
* A repeated decision is needed because only then does the sensor kick vcmg (about 7 pC) in phase 1.
* With alternating decisions the precharge of c1 and the return of c2 cancel there.
* They change 6 ns after the clock rises, about when the comparator would. Changed at the falling edge, a
* decision could race through the y register while its clocks are skewed.
vdecide decide_source 0 pulse(0 {vdd} 9.006u 2n 2n 3.998u 8u)
rdecide decide_source decide 1k

* both sensor capacitors at 6 pF, so c1 is precharged for the y = 1 steps and c2 drives the y = 0 steps
xdut vdd 0 vref clk rst 0 0 s1 s2 sc decide o2 vcmo st y moorc_frontend
xquantizer o2 vcmo st q qb vdd 0 comparator
csensor1 s1 sc 6p
csensor2 s2 sc 6p
ccable1 s1 0 10p
ccable2 s2 0 10p
ccablec sc 0 10p

.option klu

.control
set num_threads=1
save v(xdut.o1) v(xdut.p2) v(vdd) v(xdut.vcmg)
tran 5n 49.5u
wrdata integ1_step_wave.txt v(xdut.o1)
meas tran supply find v(vdd) at=40u
let half = supply / 2

* kinds (y[n-1], y[n]) in the cycles from 41, 43, 45 and 47 us
let settle_us = 0
let cycle = 41u
foreach kind 01 11 10 00
  let rise_from = cycle + 0.5u
  let rise_to = cycle + 1.5u
  let before_at = cycle + 0.99u
  let end_at = cycle + 1.998u
  meas tran start_$kind when v(xdut.p2)=$&half rise=1 from=$&rise_from to=$&rise_to
  meas tran before_$kind find v(xdut.o1) at=$&before_at
  meas tran final_$kind find v(xdut.o1) at=$&end_at

  let step = final_$kind - before_$kind
  let error = abs(v(xdut.o1) - final_$kind) - 5e-4 * abs(step)
  meas tran settled_$kind when error=0 fall=last from=$&before_at to=$&end_at
  let settle = (settled_$kind - start_$kind) * 1e6
  if settle > settle_us
    let settle_us = settle
  end

  * residue at the end of phase 2
  * A steady drift rides on the tail at the hot corners, which a three-sample Aitken limit would take for
  * a slow tail, so four samples 150 ns apart are fitted with a geometric tail plus a constant drift. A
  * tail ratio above 0.8 cannot be told from a drift within 450 ns and is read as drift. The residue is
  * in ppm of the signed step (short of the step reads negative either way), and the samples are taken
  * from the end value because meas keeps seven digits.
  let tail = v(xdut.o1) - final_$kind
  let sample_at = end_at - 0.45u
  meas tran first_$kind find tail at=$&sample_at
  let sample_at = end_at - 0.3u
  meas tran second_$kind find tail at=$&sample_at
  let sample_at = end_at - 0.15u
  meas tran third_$kind find tail at=$&sample_at
  meas tran fourth_$kind find tail at=$&end_at
  let change1 = second_$kind - first_$kind
  let change2 = third_$kind - second_$kind
  let change3 = fourth_$kind - third_$kind
  let ratio = 0
  if change2 ne change1
    let ratio = (change3 - change2) / (change2 - change1)
  end
  let drift = change3
  let residue = 0
  if ratio > 0
    if ratio < 0.8
      let drift = (change3 - ratio * change2) / (1 - ratio)
      let residue = -(change3 - drift) * ratio / (1 - ratio)
    end
  end

  * vcmg before the kick of phase 1, at the end of phase 1 and at the end of phase 2
  let kick_at = cycle - 2n
  meas tran vcmg_before_$kind find v(xdut.vcmg) at=$&kick_at
  let kick_at = cycle + 0.995u
  meas tran vcmg_phase1_$kind find v(xdut.vcmg) at=$&kick_at
  meas tran vcmg_phase2_$kind find v(xdut.vcmg) at=$&end_at

  let settle_{$kind}_us = settle
  let step_{$kind}_v = step
  let tail_ratio_{$kind} = ratio
  let drift_{$kind}_uv_per_us = drift / 0.15 * 1e6
  let residue_{$kind}_uv = residue * 1e6
  let residue_{$kind}_ppm = residue / step * 1e6
  let cycle = cycle + 2u
end

print settle_us settle_01_us settle_11_us settle_10_us settle_00_us
print step_01_v step_11_v step_10_v step_00_v
print residue_01_uv residue_11_uv residue_10_uv residue_00_uv
print residue_01_ppm residue_11_ppm residue_10_ppm residue_00_ppm
print drift_01_uv_per_us drift_11_uv_per_us drift_10_uv_per_us drift_00_uv_per_us
print tail_ratio_01 tail_ratio_11 tail_ratio_10 tail_ratio_00
print vcmg_before_01 vcmg_before_11 vcmg_before_10 vcmg_before_00
print vcmg_phase1_01 vcmg_phase1_11 vcmg_phase1_10 vcmg_phase1_00
print vcmg_phase2_01 vcmg_phase2_11 vcmg_phase2_10 vcmg_phase2_00
.endc
.end
