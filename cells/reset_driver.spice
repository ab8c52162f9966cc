* reset_driver: comparator reset control, released after the routing edges
.subckt reset_driver in on onb vdd vss

* four slow stages, about five times the routing delay
* The reset opens 35 to 110 ns after the routing switches of P3 have moved, three to four time
* constants of the comparator's zero, so the zero is taken on a bus that no longer switches. It
* closes after cmp_in has opened in P4, so the reset's own step never reaches the bus while C
* samples.
XP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XP4 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN4 n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* squaring stages, minimum size
XP5 onb n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN5 onb n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP6 on onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN6 on onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends reset_driver
