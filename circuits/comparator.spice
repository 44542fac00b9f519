.subckt comparator inp inn clk q qb vdd vss

* strongarm latch
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong tail for a fast first phase
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=0.3 halves vt mismatch, offset is noise-shaped anyway
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 on op xp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length for regeneration speed
XM4 op on xn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 on op vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 op on vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
XM7 on clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset within the 1 us low phase needs little
XM8 op clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 xp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 xn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch node capacitors, about 11 fF each
* Without them the latch nodes held a few fF of device charge, and in the whole modulator ngspice took one
* step of 0.4 ns across the strobe and the regeneration, which flipped decisions of up to 117 mV. They set
* the regeneration time constant near 0.1 ns, which the simulator follows, and lower the kickback.
XCxp xp vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XCxn xn vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XCop op vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2
XCon on vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2

* buffers keep the latch loads equal whatever the stored state
Xbufn set on vdd vss comparator_inv
Xbufp reset op vdd vss comparator_inv

* sr latch
Xq q reset qb vdd vss comparator_nor
Xqb qb set q vdd vss comparator_nor

.ends comparator

.subckt comparator_inv out in vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator_inv

.subckt comparator_nor out a b vdd vss
XMA mid a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB out b mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC out a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD out b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends comparator_nor
