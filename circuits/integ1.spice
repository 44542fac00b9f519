* The OTA's inverting input (inn) and output (out) are pins apart from the network's a and o1, and the level
* above joins them in pairs, so that a bench can break the loop of the drawn core at its ports.
.subckt integ1 s1 s2 sc a o1 inn out vref vcmi vcmg vcmo p1e p2e h1 h2 u1 u1b l1 u2 u2b l2 rs rsb ib1 vdd vss

* sensor plate drive
* the gates to vref are low-threshold because at 1.62 V and -40 C a regular pair is tens of kilohms near
* mid-rail and the regular pmos barely conducts at vref
* The pull-ups sit in a well of their own on vref, which nothing in it exceeds, so that a reference that
* rises before vdd cannot forward-bias their sources into the well and back-power vdd.
XMup1n s1 u1 vref vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMup1p s1 u1b vref vref sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
XMdown1 s1 l1 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 100 ohm, 16 pF settles in 20 ns
XMup2n s2 u2 vref vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMup2p s2 u2b vref vref sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9
XMdown2 s2 l2 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* common plate held on vcmg in phase 1
XMhold sc p1e vcmg vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ precharge of 16 pF within a few ns

* integrating capacitor, on a in phase 1 and on sc in phase 2
XMfa left p1e a vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its pole with the hold capacitor stays above 50 MHz
XMfg left p2e sc vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 30 pF, a1 = 5 pF / 30 pF keeps o1 within 0.5 V. it is built of 18 square units of 28.69 um (1.67 pF each),
* because the kit's sky130A.lydrc refuses a capm wider than 40 um both ways (capm.6). the bottom plate carries
* the larger parasitic, so it faces right, which the ota drives through the series gate.
XCf1_1 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_2 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_3 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_4 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_5 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_6 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_7 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_8 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_9 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_10 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_11 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_12 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_13 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_14 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_15 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_16 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_17 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69
XCf1_18 left right sky130_fd_pr__cap_mim_m3_1 W=28.69 L=28.69

* series gate between cf1 and o1, open only in reset
* four times the 10/20 um gate, which measured 1.1 kohm at 0.9 V at ss_cold, so about 300 ohm and a pole
* with cf1 near 20 MHz. with regular devices it was several kilohms there, and the slewing charge of cf1
* through it rang the first integrator for 0.9 us.
XMoutn right rsb o1 vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMoutp right rs o1 vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=0.35 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* reset: cf1 to vcmo, ota in unity gain
XMcentre right rs vcmo vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold, vcmo is mid-rail
XMcentrep right rsb vcmo vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMunity o1 rs a vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-size dummy for XMfa on a
* The charge XMfa leaves on a as phase 1 ends stays on the floating hold capacitor in phase 2 and
* shifts sc, which costs a charge error on every capacitor at sc, cable included. The dummy takes it
* back. Its gate comes from a local inverter, so it closes just after XMfa has opened.
XMp1ebp p1eb p1e vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1ebn p1eb p1e vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMfdummy a p1eb a vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold capacitors, two 2 pF units of 31.46 um each, top plates on a
* 4 pF against 0.2 pF of ota input keeps beta near 0.95
XMh1g sc h1 k1g vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh1a a h1 k1a vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the charge it leaves on a is drawn back when a hold switch closes in phase 2
XCh1_1 k1a k1g sky130_fd_pr__cap_mim_m3_1 W=31.46 L=31.46
XCh1_2 k1a k1g sky130_fd_pr__cap_mim_m3_1 W=31.46 L=31.46
XMh2g sc h2 k2g vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh2a a h2 k2a vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCh2_1 k2a k2g sky130_fd_pr__cap_mim_m3_1 W=31.46 L=31.46
XCh2_2 k2a k2g sky130_fd_pr__cap_mim_m3_1 W=31.46 L=31.46

* leakage balance
* At 125 C the n+ junctions of the switches lose about 0.16 nA from a, 0.23 nA from sc and 45 pA from each
* plate of an idle hold capacitor, and the floating hold capacitor carries a's share onto sc, where the sensor
* and its cable multiply it. The p+ sides of these pmos, which never conduct, return as much from their well,
* because the kit gives the p+ sidewall in the n-well nearly the activation of the n+ junction in the substrate.
XMbalancea a vdd a vdd sky130_fd_pr__pfet_01v8 W=10.6 L=0.15 nf=1 ad=3.074 as=3.074 pd=21.78 ps=21.78 $ 11.2 um of sidewall a side, 81 pA each at 125 C
XMbalancek k1a vdd k2a vdd sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ one side a plate, as much as its switch's drain
XMbalanceg k1g vdd k2g vdd sky130_fd_pr__pfet_01v8 W=5.6 L=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMbalancesc1 sc vdd vcmg vdd sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=2 ad=4.35 as=2.175 pd=31.16 ps=15.58 $ sc on the outer sides, 0.12 nA at 125 C
XMbalancesc2 sc vdd vcmg vdd sky130_fd_pr__pfet_01v8 W=15 L=0.15 nf=2 ad=4.35 as=2.175 pd=31.16 ps=15.58

* first ota
Xota vcmi inn out ib1 vdd vss ota_ab

.ends integ1
