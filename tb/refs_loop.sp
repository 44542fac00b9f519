* reference buffer loops, by double injection at the bias cell's feedback pins
.include ../circuits/integ1.spice
.include ../circuits/integ2.spice
.include ../circuits/ota_ab.spice
.include ../circuits/bias.spice
.include ../circuits/testcaps.spice
.include ../circuits/comparator.spice
.param transfer=1
.param inject_vcmi=0 inject_vcmg=0 inject_vcmo=0

vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 50

* switches held in phase 2 (transfer=1) or phase 1 (transfer=0), with y = 1 and y[n-1] = 0
vp1e p1e 0 {(1-transfer)*vdd}
vp2e p2e 0 {transfer*vdd}
vh1 h1 0 {transfer*vdd}
vh2 h2 0 {(1-transfer)*vdd}
vu1 u1 0 {(1-transfer)*vdd}
vu1b u1b 0 {transfer*vdd}
vl1 l1 0 {transfer*vdd}
vu2 u2 0 0
vu2b u2b 0 {vdd}
vl2 l2 0 {vdd}
vrs rs 0 0
vrsb rsb 0 {vdd}
vp1 p1 0 {(1-transfer)*vdd}
vp1b p1b 0 {transfer*vdd}
vp2 p2 0 {transfer*vdd}
vp2b p2b 0 {(1-transfer)*vdd}
vlow low 0 0

* two equal copies of the modulator's front end: one for voltage and one for current injection
* Each reference is driven from its buffer's output pin and fed back through its own pin, and the source
* between the two carries the injection of the loop under test. The other two loops stay closed.
xbiasv vdd low ib1v ib2v vcmiv vcmi_fbv vcmgv vcmg_fbv vcmov vcmo_fbv bias
vinj_vcmiv vcmi_fbv vcmiv dc 0 ac {inject_vcmi}
vinj_vcmgv vcmg_fbv vcmgv dc 0 ac {inject_vcmg}
vinj_vcmov vcmo_fbv vcmov dc 0 ac {inject_vcmo}
xtestv s1v s2v gv s1pv s2pv scpv low low vcmgv vref vdd low testcaps
xfirstv s1v s2v gv av o1v av o1v vref vcmiv vcmgv vcmov p1e p2e h1 h2 u1 u1b l1 u2 u2b l2 rs rsb ib1v vdd low integ1
xsecondv o1v a2v o2v a2v o2v vcmiv vcmov p1 p1b p2 p2b p1e p2e rs rsb ib2v vdd low integ2
xquantizerv o2v vcmov low qv qbv vdd low comparator
csensor1v s1pv scpv 5p
csensor2v s2pv scpv 5p
ccable1v s1pv 0 10p
ccable2v s2pv 0 10p
ccablecv scpv 0 10p
lclosev o1v shiftv 1e15
eshiftv shiftv av vcmov vcmiv 1
lcommonv gv vcmgv 1e15

xbiasi vdd low ib1i ib2i vcmii vcmi_fbi vcmgi vcmg_fbi vcmoi vcmo_fbi bias
vinj_vcmii vcmi_fbi vcmii dc 0 ac 0
vinj_vcmgi vcmg_fbi vcmgi dc 0 ac 0
vinj_vcmoi vcmo_fbi vcmoi dc 0 ac 0
iinj_vcmii 0 vcmi_fbi dc 0 ac {inject_vcmi}
iinj_vcmgi 0 vcmg_fbi dc 0 ac {inject_vcmg}
iinj_vcmoi 0 vcmo_fbi dc 0 ac {inject_vcmo}
xtesti s1i s2i gi s1pi s2pi scpi low low vcmgi vref vdd low testcaps
xfirsti s1i s2i gi ai o1i ai o1i vref vcmii vcmgi vcmoi p1e p2e h1 h2 u1 u1b l1 u2 u2b l2 rs rsb ib1i vdd low integ1
xsecondi o1i a2i o2i a2i o2i vcmii vcmoi p1 p1b p2 p2b p1e p2e rs rsb ib2i vdd low integ2
xquantizeri o2i vcmoi low qi qbi vdd low comparator
csensor1i s1pi scpi 5p
csensor2i s2pi scpi 5p
ccable1i s1pi 0 10p
ccable2i s2pi 0 10p
ccableci scpi 0 10p
lclosei o1i shifti 1e15
eshifti shifti ai vcmoi vcmii 1
lcommoni gi vcmgi 1e15

* the first integrator runs closed as in operation. its cf1 and the floating common plate pass no dc, so the
* inductors set o1 at vcmo and g at vcmg for the operating point and are open from 10 hz up.
* phase 1 puts the common plate, with the sensor, its cable and a hold capacitor, on vcmg through the hold
* switch, and phase 2 leaves vcmg with its decoupling and the idle test pairs. each loop takes the worse.
.control
set num_threads=1
foreach node vcmi vcmg vcmo
  alterparam inject_$node = 1
  foreach transfer 0 1
    alterparam transfer = $transfer
    reset
    ac dec 20 10 1g
    let ratio_v = -v({$node}v) / v({$node}_fbv)
    let ratio_i = i(vinj_{$node}i) / (1 - i(vinj_{$node}i))
    let loop = (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    let loop_wrapped = 180 / pi * ph(loop)
    meas ac {$node}_ugf_$transfer when loop_db=0 fall=1
    meas ac {$node}_phase_$transfer find loop_deg at={$node}_ugf_$transfer
    meas ac {$node}_low_$transfer find loop_deg at=10
    meas ac {$node}_low_wrapped_$transfer find loop_wrapped at=10
    meas ac {$node}_gain_$transfer find loop_db at=10
    let pm = 180 + {$node}_phase_$transfer - {$node}_low_$transfer + {$node}_low_wrapped_$transfer
    let ugf = {$node}_ugf_$transfer
    let gain = {$node}_gain_$transfer
    set pm_{$node}_$transfer = "$&pm"
    set ugf_{$node}_$transfer = "$&ugf"
    set gain_{$node}_$transfer = "$&gain"
  end
  alterparam inject_$node = 0
end

let vcmi_pm_sample_deg = $pm_vcmi_0
let vcmi_pm_transfer_deg = $pm_vcmi_1
let vcmg_pm_sample_deg = $pm_vcmg_0
let vcmg_pm_transfer_deg = $pm_vcmg_1
let vcmo_pm_sample_deg = $pm_vcmo_0
let vcmo_pm_transfer_deg = $pm_vcmo_1
let vcmi_ugf_sample_khz = $ugf_vcmi_0 / 1e3
let vcmi_ugf_transfer_khz = $ugf_vcmi_1 / 1e3
let vcmg_ugf_sample_khz = $ugf_vcmg_0 / 1e3
let vcmg_ugf_transfer_khz = $ugf_vcmg_1 / 1e3
let vcmo_ugf_sample_khz = $ugf_vcmo_0 / 1e3
let vcmo_ugf_transfer_khz = $ugf_vcmo_1 / 1e3
let vcmi_gain_db = min($gain_vcmi_0, $gain_vcmi_1)
let vcmg_gain_db = min($gain_vcmg_0, $gain_vcmg_1)
let vcmo_gain_db = min($gain_vcmo_0, $gain_vcmo_1)
let vcmi_pm_deg = min(vcmi_pm_sample_deg, vcmi_pm_transfer_deg)
let vcmg_pm_deg = min(vcmg_pm_sample_deg, vcmg_pm_transfer_deg)
let vcmo_pm_deg = min(vcmo_pm_sample_deg, vcmo_pm_transfer_deg)
print vcmi_pm_deg vcmi_pm_sample_deg vcmi_pm_transfer_deg vcmi_ugf_sample_khz vcmi_ugf_transfer_khz vcmi_gain_db
print vcmg_pm_deg vcmg_pm_sample_deg vcmg_pm_transfer_deg vcmg_ugf_sample_khz vcmg_ugf_transfer_khz vcmg_gain_db
print vcmo_pm_deg vcmo_pm_sample_deg vcmo_pm_transfer_deg vcmo_ugf_sample_khz vcmo_ugf_transfer_khz vcmo_gain_db
.endc
.end
