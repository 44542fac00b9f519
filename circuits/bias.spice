.subckt bias vdd vss ib1 ib2 vcmi vcmi_fb vcmg vcmg_fb vcmo vcmo_fb

* beta multiplier, 2.5 uA a branch
* the pmos mirror is lvt because a regular pmos needs about 1.3 V of vsg at ss_cold, which leaves the
* degenerated side too little headroom at 1.62 V
XM1 vn vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM21 m2d vn rs vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM22 m2d vn rs vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM23 m2d vn rs vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM24 m2d vn rs vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* m5 is an lvt cascode biased from vn, so m21 to m24 keep about 0.2 V of drain voltage whatever vdd is
XM5 vp vn m2d vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM3 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRS rs vss vss sky130_fd_pr__res_high_po w=1 l=77

* start-up latch
* cx and cy set x high and y low during the supply ramp, so ms1 pulls vp down until vn is up. the latch
* then flips and neither branch keeps a dc path.
XMS1 vp x vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 x vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS3 x y vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4 y vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5 y x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCX vdd x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ota sinks, 5 uA each
XMB11 ib1 vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB12 ib1 vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB21 ib2 vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB22 ib2 vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vcmi divider, 0.3 of vdd
XRI1 vdd ri1 vss sky130_fd_pr__res_high_po w=0.5 l=60
XRI2 ri1 ri2 vss sky130_fd_pr__res_high_po w=0.5 l=60
XRI3 ri2 ri3 vss sky130_fd_pr__res_high_po w=0.5 l=60
XRI4 ri3 ri4 vss sky130_fd_pr__res_high_po w=0.5 l=60
XRI5 ri4 ri5 vss sky130_fd_pr__res_high_po w=0.5 l=60
XRI6 ri5 ri6 vss sky130_fd_pr__res_high_po w=0.5 l=60
XRI7 ri6 vcmiref vss sky130_fd_pr__res_high_po w=0.5 l=60
XRI8 vcmiref ri8 vss sky130_fd_pr__res_high_po w=0.5 l=60
XRI9 ri8 ri9 vss sky130_fd_pr__res_high_po w=0.5 l=60
XRI10 ri9 vss vss sky130_fd_pr__res_high_po w=0.5 l=60
XCI vcmiref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* vcmi buffer
* the ota input pairs kick vcmi through their gate capacitance at every phase edge, and behind the divider
* alone that kick was still decaying at the end of phase 2. the follower recovers it in about 0.1 us.
* each follower's output and the gate that it feeds back to are separate pins (vcmi and vcmi_fb), joined one
* level up, so that a bench can break its loop at the ports.
XMU1 tailu vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMU2 tailu vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMQ1 nq vcmiref tailu tailu sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, most gm for the 10 uA
XMQ2 vcmi vcmi_fb tailu tailu sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMQ3 nq nq vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ vgs near vcmi, so both drains sit alike
XMQ4 vcmi nq vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCIO vcmi vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* vcmo divider, half of vdd
* decoupled to both rails alike, so the tap follows the supply ramp without the 20 us time constant of the
* divider
XRO1 vdd ro1 vss sky130_fd_pr__res_high_po w=0.5 l=120
XRO2 ro1 ro2 vss sky130_fd_pr__res_high_po w=0.5 l=120
XRO3 ro2 ro3 vss sky130_fd_pr__res_high_po w=0.5 l=120
XRO4 ro3 ro4 vss sky130_fd_pr__res_high_po w=0.5 l=120
XRO5 ro4 vcmoref vss sky130_fd_pr__res_high_po w=0.5 l=120
XRO6 vcmoref ro6 vss sky130_fd_pr__res_high_po w=0.5 l=120
XRO7 ro6 ro7 vss sky130_fd_pr__res_high_po w=0.5 l=120
XRO8 ro7 ro8 vss sky130_fd_pr__res_high_po w=0.5 l=120
XRO9 ro8 ro9 vss sky130_fd_pr__res_high_po w=0.5 l=120
XRO10 ro9 vss vss sky130_fd_pr__res_high_po w=0.5 l=120
XCR1 vdd vcmoref sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCR2 vcmoref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vcmo buffer
* in reset the second integrator's input capacitors take charge from vcmo in every cycle and hand it to o1,
* which sits at vcmi then. behind the divider's 200 kohm that mean load of about 0.25 uA left vcmo 40 to 52 mV
* low when reset ended, whatever its decoupling. the follower holds it within 3 mV. the pair is nmos because
* vcmo is mid-rail, where a pmos pair leaves its tail too little headroom at 1.62 V.
XMV1 tailo vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMV2 tailo vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMV3 tailo vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMV4 tailo vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMO1 no vcmoref tailo vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMO2 vcmo vcmo_fb tailo vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMO3 no no vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMO4 vcmo no vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCO1 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=155 l=155
XCO2 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=155 l=155

* vcmg follower
* the pair is lvt, wide and has its body on the tail: a regular pmos above a 0.49 V input leaves the tail
* out of saturation at 1.62 V, and the width buys the transconductance that returns vcmg within a phase.
* the wide lvt load keeps nd near vcmg, so both halves of the pair see about the same drain voltage.
XMT1 tail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT2 tail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT3 tail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT4 tail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT5 tail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT6 tail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMP1 nd vcmi tail tail sky130_fd_pr__pfet_01v8_lvt W=200 L=1 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XMP2 vcmg vcmg_fb tail tail sky130_fd_pr__pfet_01v8_lvt W=200 L=1 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XMN1 nd nd vss vss sky130_fd_pr__nfet_01v8_lvt W=60 L=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMN2 vcmg nd vss vss sky130_fd_pr__nfet_01v8_lvt W=60 L=8 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* vcmg decoupling, 257 pF in about 0.125 mm2
* a 7 pC kick moves vcmg by about 27 mV before the follower pulls it back
XCG1 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XCG2 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XCG3 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XCG4 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XCG5 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* estimated wire loads
Cwire_vn vn vss 20f
Cwire_vp vp vss 20f
Cwire_m2d m2d vss 3f
Cwire_rs rs vss 3f
Cwire_x x vss 2f
Cwire_y y vss 2f
Cwire_ri1 ri1 vss 2f
Cwire_ri2 ri2 vss 2f
Cwire_ri3 ri3 vss 2f
Cwire_ri4 ri4 vss 2f
Cwire_ri5 ri5 vss 2f
Cwire_ri6 ri6 vss 2f
Cwire_vcmiref vcmiref vss 5f
Cwire_ri8 ri8 vss 2f
Cwire_ri9 ri9 vss 2f
Cwire_tailu tailu vss 3f
Cwire_nq nq vss 3f
Cwire_ro1 ro1 vss 2f
Cwire_ro2 ro2 vss 2f
Cwire_ro3 ro3 vss 2f
Cwire_ro4 ro4 vss 2f
Cwire_ro6 ro6 vss 2f
Cwire_ro7 ro7 vss 2f
Cwire_ro8 ro8 vss 2f
Cwire_ro9 ro9 vss 2f
Cwire_tail tail vss 5f
Cwire_nd nd vss 3f
Cwire_vcmoref vcmoref vss 5f
Cwire_tailo tailo vss 3f
Cwire_no no vss 3f

.ends bias
