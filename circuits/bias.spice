.subckt bias vdd vss ib1 ib2 vcmi vcmi_fb vcmg vcmg_fb vcmo vcmo_fb

* beta multiplier, 2.5 uA a branch
* nf follows the layout's fingers, because the kit's models are binned by finger width: m1 as one 10 um finger
* gave 6 % less current than the two 5 um fingers that are drawn
* the pmos mirror is lvt because a regular pmos needs about 1.3 V of vsg at ss_cold, which leaves the
* degenerated side too little headroom at 1.62 V
XM1 vn vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM21 m2d vn rs vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM22 m2d vn rs vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM23 m2d vn rs vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM24 m2d vn rs vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* m5 is an lvt cascode biased from vn, so m21 to m24 keep about 0.2 V of drain voltage whatever vdd is
XM5 vp vn m2d vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM3 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRS rs vss vss sky130_fd_pr__res_high_po w=1 l=80.3 $ ib1 and ib2 at 5.2 uA at tt with the fingers as drawn

* start-up latch
* cx and cy set x high and y low during the supply ramp, so ms1 pulls vp down until vn is up. the latch
* then flips and neither branch keeps a dc path.
XMS1 vp x vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 x vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS3 x y vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4 y vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5 y x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCX vdd x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCY y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ota sinks, 5 uA each
XMB11 ib1 vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB12 ib1 vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB21 ib2 vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB22 ib2 vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
* every mim is split into units of 40 um or less (capm.6)
XCI1 vcmiref vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCI2 vcmiref vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCI3 vcmiref vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCI4 vcmiref vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCI5 vcmiref vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCI6 vcmiref vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCI7 vcmiref vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCI8 vcmiref vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCI9 vcmiref vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCI10 vcmiref vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49

* vcmi buffer
* the ota input pairs kick vcmi through their gate capacitance at every phase edge, and behind the divider
* alone that kick was still decaying at the end of phase 2. the follower recovers it in about 0.1 us.
* each follower's output and the gate that it feeds back to are separate pins (vcmi and vcmi_fb), joined one
* level up, so that a bench can break its loop at the ports.
XMU1 tailu vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMU2 tailu vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMQ1 nq vcmiref tailu tailu sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion, most gm for the 10 uA
XMQ2 vcmi vcmi_fb tailu tailu sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMQ3 nq nq vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=8 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ vgs near vcmi, so both drains sit alike
XMQ4 vcmi nq vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=8 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCIO1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCIO2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCIO3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCIO4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCIO5 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCIO6 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCIO7 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCIO8 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCIO9 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49
XCIO10 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31.49 l=31.49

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
XCR1_1 vdd vcmoref sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
XCR1_2 vdd vcmoref sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
XCR2_1 vcmoref vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
XCR2_2 vcmoref vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3

* vcmo buffer
* in reset the second integrator's input capacitors take charge from vcmo in every cycle and hand it to o1,
* which sits at vcmi then. behind the divider's 200 kohm that mean load of about 0.25 uA left vcmo 40 to 52 mV
* low when reset ended, whatever its decoupling. the follower holds it within 3 mV. the pair is nmos because
* vcmo is mid-rail, where a pmos pair leaves its tail too little headroom at 1.62 V.
XMV1 tailo vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMV2 tailo vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMV3 tailo vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMV4 tailo vn vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMO1 no vcmoref tailo vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMO2 vcmo vcmo_fb tailo vss sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMO3 no no vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMO4 vcmo no vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCO1_1 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_2 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_3 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_4 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_5 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_6 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_7 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_8 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_9 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_10 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_11 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_12 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_13 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_14 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_15 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_16 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_17 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_18 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_19 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO1_20 vdd vcmo sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_1 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_2 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_3 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_4 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_5 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_6 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_7 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_8 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_9 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_10 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_11 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_12 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_13 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_14 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_15 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_16 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_17 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_18 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_19 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51
XCO2_20 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=34.51 l=34.51

* vcmg follower
* the pair is lvt, wide and has its body on the tail: a regular pmos above a 0.49 V input leaves the tail
* out of saturation at 1.62 V, and the width buys the transconductance that returns vcmg within a phase.
* the wide lvt load keeps nd near vcmg, so both halves of the pair see about the same drain voltage.
XMT1 tail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT2 tail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT3 tail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT4 tail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT5 tail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMT6 tail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMP1 nd vcmi tail tail sky130_fd_pr__pfet_01v8_lvt W=200 L=1 nf=16 ad=58 as=58 pd=400.58 ps=400.58
XMP2 vcmg vcmg_fb tail tail sky130_fd_pr__pfet_01v8_lvt W=200 L=1 nf=16 ad=58 as=58 pd=400.58 ps=400.58
XMN1 nd nd vss vss sky130_fd_pr__nfet_01v8_lvt W=60 L=8 nf=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMN2 vcmg nd vss vss sky130_fd_pr__nfet_01v8_lvt W=60 L=8 nf=4 ad=17.4 as=17.4 pd=120.58 ps=120.58

* vcmg decoupling, 250 pF
* a 7 pC kick moves vcmg by about 27 mV before the follower pulls it back. less decoupling settles vcmg
* sooner, but then too little of the kick is left at the end of phase 1 for the model's kick fit, which
* rejects 100 pF at tt, ss_hot and ff_hot.
XCG1 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG2 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG3 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG4 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG5 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG6 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG7 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG8 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG9 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG10 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG11 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG12 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG13 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG14 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG15 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG16 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG17 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG18 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG19 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG20 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG21 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG22 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG23 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG24 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG25 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG26 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG27 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG28 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG29 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG30 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG31 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG32 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG33 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG34 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG35 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG36 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG37 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG38 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG39 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG40 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG41 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG42 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG43 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG44 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG45 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG46 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG47 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG48 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG49 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG50 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG51 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG52 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG53 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG54 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG55 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG56 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG57 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG58 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG59 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG60 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG61 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG62 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG63 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG64 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG65 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG66 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG67 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG68 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG69 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG70 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG71 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG72 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG73 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG74 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG75 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG76 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG77 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG78 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG79 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
XCG80 vcmg vss sky130_fd_pr__cap_mim_m3_1 w=39.36 l=39.36
.ends bias
