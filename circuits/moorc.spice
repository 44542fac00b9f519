.subckt moorc vdd vss vref clk rst test tsel s1 s2 sc y
Xfront vdd vss vref clk rst test tsel s1 s2 sc q o2 vcmo st y moorc_frontend
Xcomparator o2 vcmo st q qb vdd vss comparator
.ends moorc

* everything but the quantizer, so that benches can force the decisions
.subckt moorc_frontend vdd vss vref clk rst test tsel s1 s2 sc q o2 vcmo st y
Xbias vdd vss ib1 ib2 vcmi vcmi vcmg vcmg vcmo vcmo bias
Xclock clk rst q p1 p1b p1e p2 p2b p2e st h1 h2 u1 u1b l1 u2 u2b l2 rs rsb y yp vdd vss clockgen
Xtest d1 d2 g s1 s2 sc test tsel vcmg vref vdd vss testcaps
Xfirst d1 d2 g a1 o1 a1 o1 vref vcmi vcmg vcmo p1e p2e h1 h2 u1 u1b l1 u2 u2b l2 rs rsb ib1 vdd vss integ1
Xsecond o1 a2 o2 a2 o2 vcmi vcmo p1 p1b p2 p2b p1e p2e rs rsb ib2 vdd vss integ2

* estimated wire loads of the phase and enable routes
Cwire_p1e p1e vss 40f
Cwire_p2e p2e vss 40f
Cwire_p1 p1 vss 20f
Cwire_p2 p2 vss 20f
Cwire_u1 u1 vss 20f
Cwire_u2 u2 vss 20f
Cwire_rs rs vss 30f
Cwire_st st vss 10f
Cwire_d1 d1 vss 30f
Cwire_d2 d2 vss 30f
Cwire_g g vss 30f
.ends moorc_frontend
