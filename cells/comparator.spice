* comparator: integrating current comparator with reset
.subckt comparator in rst rstb cmp vbn_cmp vbp_cmp vdd vss

* coupling capacitor, 0.2 pF, large against the 20 fF at in1 so the bus swing reaches in1
XCIN in in1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* first stage
* Sources copy the bias devices (1.5 uA at most). In reset the stack self-biases lower,
* about 0.7 uA at tt and under 0.1 uA at 1.6 V and -40 C, where the thresholds use the headroom.
XP1S p1 vbp_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 out1 in1 p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 out1 in1 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1S n1 vbn_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first reset, minimum size with matched halves so the injection at in1 stays near 0.1 fC
XR1N in1 rst out1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1P in1 rstb out1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* interstage capacitor, so the second stage zeroes its own trip point
XC2 out1 in2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* second stage, a copy of the first
XP2S p2 vbp_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out2 in2 p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out2 in2 n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2S n2 vbn_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2N in2 rst out2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2P in2 rstb out2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output NORs with reset
* out2 sits mid-rail in reset, and the series rst PMOS keeps the first NOR from drawing
* crossbar current there. The second NOR restores the polarity, so cmp = vdd when the bus rose.
XP3A y3 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3B y out2 y3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3A y out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3B y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4A c4 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4B cmp y c4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4A cmp y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN4B cmp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends comparator
