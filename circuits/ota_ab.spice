.subckt ota_ab inp inn out ibias vdd vss

* bias mirror
* every pmos is the lvt kind because the regular pfet needs about 1.2 v of vsg at ss and -40 c,
* which leaves no headroom for the tail at 1.62 v with vcmi at 0.49 v
* diode on the 5 ua sink, 5 um fingers shared by all mirror legs
XPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* tail 25 ua, low vdsat to stay saturated at 1.62 v and -40 c
XPT tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* 20 ua feeding the class-ab sense node
XPC z ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* input pair
* bodies on vdd: the body effect raises vsg most at 1.98 v, where the lvt threshold is lowest, and
* keeps the drains saturated at low vcmi. tied to the sources, the pair loses 4 db of gain at ff_hot.
* long for gain and low 1/f noise
XP1 d1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XP2 x inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* first-stage mirror
* l=3 for output resistance, width makes vgs equal to that of xno so x rests at the diode voltage
XN3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=12 L=3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XN4 x d1 vss vss sky130_fd_pr__nfet_01v8 W=12 L=3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* class-ab output
* x drives xno directly and xpo by current subtraction. xna takes a quarter of the xno current out of
* the 20 ua from xpc, the remainder flows in xnd, and xne mirrors it into xpd, which xpo scales by 8.
* a rise of x therefore raises the sink current and cuts the source current. at rest the loop closes
* at ino = 8*(20 ua - ino/4), 55 to 66 ua over the corners, so the idle current follows the bias by
* ratio. xpo can source up to 8*20 ua (three times idle) and xno sinks whatever x asks for. no branch
* stacks more than one vgs and one vdsat, so the stage keeps working at 1.62 v and -40 c in ss.
* 8 fingers of 4 um, current density matched to xn4
XNO out x vss vss sky130_fd_pr__nfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* quarter of xno
XNA z x vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* small to keep the z pole high
XND z z vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNE y z vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eighth of xpo
XPD y y vdd vdd sky130_fd_pr__pfet_01v8_lvt W=30 L=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* wide for swing up to vcmo+0.5 v at 1.62 v and 125 c, l=1 for gain
XPO out y vdd vdd sky130_fd_pr__pfet_01v8_lvt W=240 L=1 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5

* miller compensation
* about 1.35 kohm, just above 1/gm of xno, so the zero lands in the left half plane far above crossover
XRZ x cz vss sky130_fd_pr__res_high_po w=1 l=3
* 2.2 pf sets the loop crossover near 4.7 mhz with beta 0.55
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=33 l=33

.ends ota_ab
