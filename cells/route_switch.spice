* route_switch: CMOS transmission gate between two current terminals
.subckt route_switch a b on onb vdd vss

* lvt pair
* A standard-Vt pair has both devices off in the middle of the terminal window at 1.6 V and
* -40 C (4.4 MOhm at 0.82 V, ss_cold), so both devices are lvt.
* NMOS at twice minimum width, carries the lower half of the window at ss_cold
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* PMOS at the lvt minimum length. This width holds the worst case at ss_cold (mid-window) to
* about 27 kOhm and its off-current at fs_hot to about half of the 20 pA limit.
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1

.ends route_switch
