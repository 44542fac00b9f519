.subckt integ2_network o1 a2 o2 vcmi vcmo p1 p1b p2 p2b p1e p2e rs rsb vdd vss

* non-delaying branch, a2
Xa1 ina vcmo p1 p1b vdd vss integ2_switch
Xa2 ina o1 p2 p2b vdd vss integ2_switch
XMa3 outa p1e vcmi vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4 outa p2e a2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 pF as two 0.5 pF units, twice cb, which puts both ntf zeros at dc
XCa_1 outa ina sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCa_2 outa ina sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* delaying branch, b2
Xb1 inb o1 p1 p1b vdd vss integ2_switch
Xb2 inb vcmo p2 p2b vdd vss integ2_switch
XMb3 outb p1e vcmi vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4 outb p2e a2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCb outb inb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* integrating capacitor with reset to vcmo, 1.5 pF as three units, holds o2 within 0.3 V of vcmo
XCf2_1 a2 right sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCf2_2 a2 right sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCf2_3 a2 right sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xout right o2 rsb rs vdd vss integ2_switch
Xcentre right vcmo rs rsb vdd vss integ2_switch
XMunity o2 rs a2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends integ2_network

* The OTA's inverting input (inn) and output (out) are pins apart from the network's a2 and o2, and the level
* above joins them in pairs, so that a bench can break the loop of the drawn integrator at its ports.
.subckt integ2 o1 a2 o2 inn out vcmi vcmo p1 p1b p2 p2b p1e p2e rs rsb ib2 vdd vss
Xnetwork o1 a2 o2 vcmi vcmo p1 p1b p2 p2b p1e p2e rs rsb vdd vss integ2_network
Xota vcmi inn out ib2 vdd vss ota_ab
.ends integ2

* low-threshold pair, because at 1.62 V and -40 C regular devices leave the gate nearly open around vcmo
* (tens of kilohms). about 3 kohm there, 3 ns with 1 pF.
.subckt integ2_switch a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends integ2_switch
