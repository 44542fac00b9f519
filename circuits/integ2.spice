.subckt integ2_network o1 a2 o2 vcmi vcmo p1 p1b p2 p2b p1e p2e rs rsb vdd vss

* non-delaying branch, a2
Xa1 ina vcmo p1 p1b vdd vss integ2_switch
Xa2 ina o1 p2 p2b vdd vss integ2_switch
XMa3 outa p1e vcmi vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4 outa p2e a2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCa outa ina sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 $ 1 pF, twice cb puts both ntf zeros at dc

* delaying branch, b2
Xb1 inb o1 p1 p1b vdd vss integ2_switch
Xb2 inb vcmo p2 p2b vdd vss integ2_switch
XMb3 outb p1e vcmi vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4 outb p2e a2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCb outb inb sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ 0.5 pF

* integrating capacitor with reset to vcmo
XCf2 a2 right sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 $ 1.5 pF holds o2 within 0.3 V of vcmo
Xout right o2 rsb rs vdd vss integ2_switch
Xcentre right vcmo rs rsb vdd vss integ2_switch
XMunity o2 rs a2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cwire_a2 a2 vss 15f
Cwire_o2 o2 vss 40f
Cwire_ina ina vss 10f
Cwire_inb inb vss 10f

.ends integ2_network

.subckt integ2 o1 o2 vcmi vcmo p1 p1b p2 p2b p1e p2e rs rsb ib2 vdd vss
Xnetwork o1 a2 o2 vcmi vcmo p1 p1b p2 p2b p1e p2e rs rsb vdd vss integ2_network
Xota vcmi a2 o2 ib2 vdd vss ota_ab
.ends integ2

* low-threshold pair, because at 1.62 V and -40 C regular devices leave the gate nearly open around vcmo
* (tens of kilohms). about 3 kohm there, 3 ns with 1 pF.
.subckt integ2_switch a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends integ2_switch
