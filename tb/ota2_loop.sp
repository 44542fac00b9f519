* second integrator loop gain, by double injection at the ota output
.include ../circuits/integ2.spice
.include ../circuits/bias.spice
.include ../circuits/comparator.spice
.param transfer=1

vsupply vdd 0 {vdd}

* switches held in phase 2 (transfer=1) or phase 1 (transfer=0)
vp1e p1e 0 {(1-transfer)*vdd}
vp2e p2e 0 {transfer*vdd}
vp1 p1 0 {(1-transfer)*vdd}
vp1b p1b 0 {transfer*vdd}
vp2 p2 0 {transfer*vdd}
vp2b p2b 0 {(1-transfer)*vdd}
vrs rs 0 0
vrsb rsb 0 {vdd}
vlow low 0 0

* o1 is the closed-loop output of the first ota, an ac ground here, so it is tied to vcmo. The loop is broken at
* the integrator's ports, between the ota output and o2, and a2 is joined to the ota's inverting input.
xbias1 vdd low ib1v ib2v vcmiv vcmiv vcmgv vcmgv vcmov vcmov bias
xsecond1 vcmov av o2v av outv vcmiv vcmov p1 p1b p2 p2b p1e p2e rs rsb ib2v vdd low integ2
xquantizer1 o2v vcmov low qv qbv vdd low comparator
vinjectv o2v outv dc 0 ac 1
lclosev outv av 1e15

xbias2 vdd low ib1i ib2i vcmii vcmii vcmgi vcmgi vcmoi vcmoi bias
xsecond2 vcmoi ai o2i ai outi vcmii vcmoi p1 p1b p2 p2b p1e p2e rs rsb ib2i vdd low integ2
xquantizer2 o2i vcmoi low qi qbi vdd low comparator
vinjecti o2i outi dc 0 ac 0
iinjecti 0 o2i dc 0 ac 1
lclosei outi ai 1e15

* the inductors set the operating point and are open from 10 hz up
.control
set num_threads=1
ac dec 20 10 1g
let loop = (-v(outv)/v(o2v) * i(vinjecti)/(1-i(vinjecti)) - 1) / (-v(outv)/v(o2v) + i(vinjecti)/(1-i(vinjecti)) + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_wrapped = 180 / pi * ph(loop)
let ota_db = db(-v(outv)/v(av))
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
let loop = (-v(outv)/v(o2v) * i(vinjecti)/(1-i(vinjecti)) - 1) / (-v(outv)/v(o2v) + i(vinjecti)/(1-i(vinjecti)) + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let loop_wrapped = 180 / pi * ph(loop)
meas ac sample_ugf when loop_db=0 fall=1
meas ac sample_phase find loop_deg at=sample_ugf
meas ac sample_low find loop_deg at=10
meas ac sample_low_wrapped find loop_wrapped at=10

let pm_transfer_deg = $pm_transfer
let pm_sample_deg = 180 + sample_phase - sample_low + sample_low_wrapped
let ugf_mhz = $ugf / 1e6
let pm_deg = pm_transfer_deg
if pm_sample_deg < pm_transfer_deg
  let pm_deg = pm_sample_deg
end
print pm_deg pm_transfer_deg pm_sample_deg ugf_mhz
.endc
.end
