.subckt testcaps d1 d2 g s1 s2 sc test tsel vcmg vref vdd vss

* mode decode
Xtestb testb test vdd vss testcaps_inv
Xtselb tselb tsel vdd vss testcaps_inv
Xsel0 sel0 testb tsel vdd vss testcaps_nor
Xsel1 sel1 testb tselb vdd vss testcaps_nor
Xsel0b sel0b sel0 vdd vss testcaps_inv
Xsel1b sel1b sel1 vdd vss testcaps_inv

* sensor pins, through in normal mode
Xpin1 d1 s1 testb test vref vss testcaps_tgate
Xpin2 d2 s2 testb test vref vss testcaps_tgate
XMpinc g testb sc vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=26.9 $ 60 ohm in the charge path of 16 pF

* equal pair, 5 pF : 5 pF
Xdrive01 d1 t01 sel0 sel0b vref vss testcaps_tgate
Xdrive02 d2 t02 sel0 sel0b vref vss testcaps_tgate
XMcom0 g sel0 c0 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=15.8
XMpark01 t01 sel0b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ idle plates held at vss
XMpark02 t02 sel0b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The common node of a pair that is not selected is held at vcmg, near the level of the common plate, so that
* its switch to the plate sees no voltage. Left floating it sank towards vss, and the switch leaked from the plate
* at the hot corners.
XMrest0 c0 sel0b vcmg vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit01a c0 t01 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ 0.5 pF unit, top plate on the common node
Xunit01b c0 t01 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit01c c0 t01 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit01d c0 t01 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit01e c0 t01 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit01f c0 t01 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit01g c0 t01 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit01h c0 t01 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit01i c0 t01 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit01j c0 t01 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit02a c0 t02 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit02b c0 t02 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit02c c0 t02 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit02d c0 t02 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit02e c0 t02 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit02f c0 t02 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit02g c0 t02 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit02h c0 t02 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit02i c0 t02 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit02j c0 t02 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* gain pair, c1 5 pF : c2 4.5 pF
Xdrive11 d1 t11 sel1 sel1b vref vss testcaps_tgate
Xdrive12 d2 t12 sel1 sel1b vref vss testcaps_tgate
XMcom1 g sel1 c1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=15.8
XMpark11 t11 sel1b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark12 t12 sel1b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrest1 c1 sel1b vcmg vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit11a c1 t11 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit11b c1 t11 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit11c c1 t11 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit11d c1 t11 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit11e c1 t11 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit11f c1 t11 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit11g c1 t11 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit11h c1 t11 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit11i c1 t11 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit11j c1 t11 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit12a c1 t12 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit12b c1 t12 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit12c c1 t12 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit12d c1 t12 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit12e c1 t12 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit12f c1 t12 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit12g c1 t12 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit12h c1 t12 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Xunit12i c1 t12 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

.ends testcaps

.subckt testcaps_inv out in vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends testcaps_inv

.subckt testcaps_nor out a b vdd vss
XMA mid a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB out b mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC out a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD out b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends testcaps_nor

* static series switch between 0 and vref, low resistance for the 16 pF drive load. Neither side ever rises
* above vref, so the pmos well is on vref and cannot forward-bias when vref comes up before vdd.
.subckt testcaps_tgate a b on onb vref vss
XMN a on b vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=22.9 ps=26.9
XMP a onb b vref sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 ad=5.8 as=7.25 pd=45.8 ps=49.8 $ low threshold, so it still conducts near vref at 1.62 V and -40 C
.ends testcaps_tgate
