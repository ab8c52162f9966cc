* switch_driver: delayed routing control with its complement
.subckt switch_driver in on onb vdd vss

* slow stage 1, long channels set the ordering delay
XP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* slow stage 2
XP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* squaring stages, minimum size
XP3 onb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN3 onb n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4 on onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN4 on onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends switch_driver
