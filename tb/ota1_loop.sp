* first integrator loop gain, by double injection at the ota output
.include ../circuits/integ1.spice
.include ../circuits/integ2.spice
.include ../circuits/ota_ab.spice
.include ../circuits/bias.spice
.include ../circuits/testcaps.spice
.include ../circuits/comparator.spice
.param transfer=1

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

* two equal copies: one for voltage and one for current injection
xbias1 vdd low ib1v ib2v vcmiv vcmiv vcmgv vcmgv vcmov vcmov bias
xtest1 s1v s2v gv s1pv s2pv scpv low low vcmgv vref vdd low testcaps
xfirst1 s1v s2v gv av o1v av outv vref vcmiv vcmgv vcmov p1e p2e h1 h2 u1 u1b l1 u2 u2b l2 rs rsb ib1v vdd low integ1
xsecond1 o1v a2v o2v a2v o2v vcmiv vcmov p1 p1b p2 p2b p1e p2e rs rsb ib2v vdd low integ2
xquantizer1 o2v vcmov low qv qbv vdd low comparator
csensor1v s1pv scpv 5p
csensor2v s2pv scpv 5p
ccable1v s1pv 0 10p
ccable2v s2pv 0 10p
ccablecv scpv 0 10p
vinjectv o1v outv dc 0 ac 1
lclosev outv shiftv 1e15
eshiftv shiftv av vcmov vcmiv 1
lcommonv gv vcmgv 1e15

xbias2 vdd low ib1i ib2i vcmii vcmii vcmgi vcmgi vcmoi vcmoi bias
xtest2 s1i s2i gi s1pi s2pi scpi low low vcmgi vref vdd low testcaps
xfirst2 s1i s2i gi ai o1i ai outi vref vcmii vcmgi vcmoi p1e p2e h1 h2 u1 u1b l1 u2 u2b l2 rs rsb ib1i vdd low integ1
xsecond2 o1i a2i o2i a2i o2i vcmii vcmoi p1 p1b p2 p2b p1e p2e rs rsb ib2i vdd low integ2
xquantizer2 o2i vcmoi low qi qbi vdd low comparator
csensor1i s1pi scpi 5p
csensor2i s2pi scpi 5p
ccable1i s1pi 0 10p
ccable2i s2pi 0 10p
ccableci scpi 0 10p
vinjecti o1i outi dc 0 ac 0
iinjecti 0 o1i dc 0 ac 1
lclosei outi shifti 1e15
eshifti shifti ai vcmoi vcmii 1
lcommoni gi vcmgi 1e15

* the loop is broken at the core's ports, between the ota output and o1. the inductors close it for dc from
* the ota output to its inverting input, shifted by vcmo - vcmi so that o1 rests at vcmo as in operation,
* and are open from 10 hz up.
.control
set num_threads=1
op
let o1_offset_mv = 1e3 * (v(o1v) - v(vcmov))
print o1_offset_mv
ac dec 20 10 1g
let loop = (-v(outv)/v(o1v) * i(vinjecti)/(1-i(vinjecti)) - 1) / (-v(outv)/v(o1v) + i(vinjecti)/(1-i(vinjecti)) + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_wrapped = 180 / pi * ph(loop)
let ota_db = db(-v(outv)/v(av))
wrdata ota1_loop_gain.txt loop_db loop_deg
meas ac transfer_ugf when loop_db=0 fall=1
meas ac transfer_phase find loop_deg at=transfer_ugf
meas ac transfer_low find loop_deg at=10
meas ac transfer_low_wrapped find loop_wrapped at=10
meas ac gain_db find ota_db at=10
let transfer_margin = 180 + transfer_phase - transfer_low + transfer_low_wrapped
set pm_transfer = "$&transfer_margin"
set ugf = "$&transfer_ugf"

alterparam transfer=0
reset
ac dec 20 10 1g
let loop = (-v(outv)/v(o1v) * i(vinjecti)/(1-i(vinjecti)) - 1) / (-v(outv)/v(o1v) + i(vinjecti)/(1-i(vinjecti)) + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_wrapped = 180 / pi * ph(loop)
let ota_sample_db = db(-v(outv)/v(av))
meas ac sample_ugf when loop_db=0 fall=1
meas ac sample_phase find loop_deg at=sample_ugf
meas ac sample_low find loop_deg at=10
meas ac sample_low_wrapped find loop_wrapped at=10
meas ac gain_sample_db find ota_sample_db at=10

let pm_transfer_deg = $pm_transfer
let pm_sample_deg = 180 + sample_phase - sample_low + sample_low_wrapped
let ugf_mhz = $ugf / 1e6
let ugf_sample_mhz = sample_ugf / 1e6
let pm_deg = pm_transfer_deg
if pm_sample_deg < pm_transfer_deg
  let pm_deg = pm_sample_deg
end
print pm_deg pm_transfer_deg pm_sample_deg ugf_mhz ugf_sample_mhz
.endc
.end
