* gates
.subckt clockgen_inv a y vdd vss wn=0.42 wp=1 l=0.15
XMn y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt clockgen_nor2 a b y vdd vss wn=0.42 wp=1.5 lp=0.15
XMna y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMnb y b vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L={lp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMpb y b mid vdd sky130_fd_pr__pfet_01v8 W={wp} L={lp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt clockgen_nand3 a b c y vdd vss
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna y a mab vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnb mab b mbc vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnc mbc c vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

* y = not (a*b + c)
.subckt clockgen_aoi21 a b c y vdd vss
XMna y a mid vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMnc y c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpa top a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMpb top b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMpc y c top vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends

* y = not (a*b + c*d)
.subckt clockgen_aoi22 a b c d y vdd vss
XMna y a mab vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMnb mab b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMnc y c mcd vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMnd mcd d vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMpa top a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMpb top b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMpc y c top vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMpd y d top vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends

* static master-slave flip-flop, rising edge of ck
* The keepers are 1 um long and weak, so that while ck and ckb are skewed the slave keeper cannot flip
* the master through the opening slave gate.
.subckt clockgen_dff d ck ckb q vdd vss
XMmn d ckb m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMmp d ck m vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xmaster m mb vdd vss clockgen_inv
XMmkp1 mkp mb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMmkp2 m ckb mkp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMmkn2 m ck mkn vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMmkn1 mkn mb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsn mb ck s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsp mb ckb s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xslave s sb vdd vss clockgen_inv
XMskp1 skp sb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMskp2 s ck skp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMskn2 s ckb skn vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMskn1 skn sb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xq s q vdd vss clockgen_inv
.ends

.subckt clockgen clk rst q p1 p1b p1e p2 p2b p2e st h1 h2 u1 u1b l1 u2 u2b l2 rs rsb y yp vdd vss

* clock input
Xclkb clk clkb vdd vss clockgen_inv wn=0.64 wp=1.5
Xclkt clkb clkt vdd vss clockgen_inv wn=0.64 wp=1.5

* The delays come from long-channel gates (L = 2 to 3.5 um), each loaded by the next, so the gaps follow
* the process, supply and temperature. Delays quoted below are at tt.

* phase 1, released by yclk and ended by clk
Xphase1 clkb release1 phase1 vdd vss clockgen_nor2 wn=0.42 wp=2
Xearly1b phase1 early1b vdd vss clockgen_inv wn=0.64 wp=1.5
Xearly1 early1b early1 vdd vss clockgen_inv
Xlag1a early1 lag1a vdd vss clockgen_inv wn=0.42 wp=0.42 l=2
Xlag1 lag1a lag1 vdd vss clockgen_inv wn=0.42 wp=0.42 l=2
Xlate1b early1 lag1 late1b vdd vss clockgen_nor2 wn=0.64 wp=2
Xlate1 late1b late1 vdd vss clockgen_inv

* phase 2, released after phase 1 has fallen and ended by clk
Xphase2 clkt release2 phase2 vdd vss clockgen_nor2 wn=0.42 wp=2
Xearly2b phase2 early2b vdd vss clockgen_inv wn=0.64 wp=1.5
Xearly2 early2b early2 vdd vss clockgen_inv
Xlag2a early2 lag2a vdd vss clockgen_inv wn=0.42 wp=0.42 l=2
Xlag2 lag2a lag2 vdd vss clockgen_inv wn=0.42 wp=0.42 l=2
Xlate2b early2 lag2 late2b vdd vss clockgen_nor2 wn=0.64 wp=2
Xlate2 late2b late2 vdd vss clockgen_inv

* phase outputs
* A late phase is the OR of its early phase and a 3 ns lagged copy, so it rises with the early one and
* falls after it. The drivers keep every edge under 1.1 ns into the switch loads at the slow corners.
Xp1e early1b p1e vdd vss clockgen_inv wn=2 wp=5
Xp1 late1b p1 vdd vss clockgen_inv wn=0.64 wp=1.5
Xp1b late1 p1b vdd vss clockgen_inv wn=0.64 wp=1.5
Xp2e early2b p2e vdd vss clockgen_inv wn=1.5 wp=3.5
Xp2 late2b p2 vdd vss clockgen_inv wn=0.64 wp=1.5
Xp2b late2 p2b vdd vss clockgen_inv wn=0.64 wp=1.5

* comparator strobe
* The long pull-up of the gate delays the rise of st by about 3 ns after p2 has fallen, while st still
* falls promptly with clk.
Xstrobe clkb p2 strobe vdd vss clockgen_nor2 wn=0.42 wp=0.42 lp=2.5
Xstrobeb strobe strobeb vdd vss clockgen_inv
Xst strobeb st vdd vss clockgen_inv wn=0.84 wp=2

* register clock, about 13 ns after the strobe
Xydelay1 strobeb ydelay1 vdd vss clockgen_inv wn=0.42 wp=0.42 l=3.4
Xydelay2 ydelay1 ydelay2 vdd vss clockgen_inv wn=0.42 wp=0.42 l=3.5
Xydelay3 ydelay2 ydelay3 vdd vss clockgen_inv wn=0.42 wp=0.42 l=3
Xyclkb ydelay3 yclkb vdd vss clockgen_inv
Xyclk yclkb yclk vdd vss clockgen_inv wn=0.64 wp=1.5

* release of phase 1, about 4 ns after yclk
Xrdelay1 yclkb rdelay1 vdd vss clockgen_inv wn=0.42 wp=0.42 l=2.3
Xrelease1 rdelay1 release1 vdd vss clockgen_inv wn=0.42 wp=0.42 l=2

* release of phase 2, about 19 ns after phase 1
Xrdelay2 late1 rdelay2 vdd vss clockgen_inv wn=0.42 wp=0.42 l=3.5
Xrdelay3 rdelay2 rdelay3 vdd vss clockgen_inv wn=0.42 wp=0.42 l=3
Xrdelay4 rdelay3 rdelay4 vdd vss clockgen_inv wn=0.42 wp=0.42 l=3.5
Xrelease2 rdelay4 release2 vdd vss clockgen_inv wn=0.42 wp=0.42 l=3

* registers
* y and yp are also cleared by rst itself, so that they are already 0 in the cycle in which rs rises.
Xrstb rst rstb vdd vss clockgen_inv
Xrsreg rst yclk yclkb rsq vdd vss clockgen_dff
Xrsqb rsq rsqb vdd vss clockgen_inv
Xrs rsqb rs vdd vss clockgen_inv wn=2 wp=5
Xrsb rsq rsb vdd vss clockgen_inv wn=2 wp=5
Xyd q rsb rstb yd vdd vss clockgen_nand3
Xyreg yd yclk yclkb yq vdd vss clockgen_dff
Xy yq y vdd vss clockgen_inv wn=0.64 wp=1.5
Xypd y rsb rstb ypd vdd vss clockgen_nand3
Xypreg ypd yclk yclkb ypq vdd vss clockgen_dff
Xyp ypq yp vdd vss clockgen_inv

* y, yp and rs change only while every phase is low, so the enables below cannot glitch.

* hold-capacitor enables on the early phases
Xh1n early1 yp early2 y h1n vdd vss clockgen_aoi22
Xh1 h1n h1 vdd vss clockgen_inv wn=0.64 wp=1.5
Xh2n early1 ypq early2 yq h2n vdd vss clockgen_aoi22
Xh2 h2n h2 vdd vss clockgen_inv wn=0.64 wp=1.5

* sensor plates
* While rst is high the pull-ups hold both plates at vref and the pull-downs are off. A supply that rises
* slowly under a steady vref leaves the pull-up pmos, whose well is on vref, half on until vdd passes about
* 1.1 V, and a pull-down on at the same time would draw a static current from vref.

* sensor plate 1
Xu1n late1 y rst u1n vdd vss clockgen_aoi21
Xu1 u1n u1 vdd vss clockgen_inv wn=1.5 wp=3.5
Xu1x u1n u1x vdd vss clockgen_inv
Xu1b u1x u1b vdd vss clockgen_inv wn=1.5 wp=3.5
Xl1n late1 yq late2 l1n vdd vss clockgen_aoi21
Xl1 l1n rst l1 vdd vss clockgen_nor2 wn=1 wp=5

* sensor plate 2, held at vss while rs is high and rst is low
Xyr y rs yr vdd vss clockgen_nor2
Xyrb yr yrb vdd vss clockgen_inv
Xu2n late2 yr rst u2n vdd vss clockgen_aoi21
Xu2 u2n u2 vdd vss clockgen_inv wn=1.5 wp=3.5
Xu2x u2n u2x vdd vss clockgen_inv
Xu2b u2x u2b vdd vss clockgen_inv wn=1.5 wp=3.5
Xl2n late2 yrb late1 l2n vdd vss clockgen_aoi21
Xl2 l2n rst l2 vdd vss clockgen_nor2 wn=1 wp=5

.ends clockgen
