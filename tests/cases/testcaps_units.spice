* made-up test input: the unit layout of the two test pairs, with wiring and switches left out
.subckt testcaps d1 d2 g s1 s2 sc test tsel vdd vss
Xunit01a c0 t01 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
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
Cwire_c0 c0 vss 30f
.ends testcaps
