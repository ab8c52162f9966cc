* comparator: integrating current comparator with reset
.subckt comparator in rst rstb cmp vbn_cmp vbp_cmp vdd vss

* coupling capacitor, 0.4 pF, so the bus swing reaches in1 at about 0.8 of its size and the
* reset's charge moves in1 by under 1 mV
XCIN in in1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* first stage, cascoded common source on a vbp_cmp source
* The source copies the bias (1.0 uA at ss_cold to 2.1 uA at ff_hot) in reset and in compare
* alike, so the diode-connected stage settles its zero in about 10 ns at every corner.
XP1S out1 vbp_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt and wide, so it runs near weak inversion and rests in1 near 0.5 V with the most gm
XN1 n1 in1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The cascode keeps out1's swing off in1 and raises the gain to several hundred, so out1's own
* kick as the reset opens is negligible at the input.
XN1C out1 vbn_cmp n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first reset
* in1 sits near 0.5 V, where a PMOS half would not conduct, so the switch is NMOS alone. The
* dummy, sized at tt, takes back its charge to within -0.19 to +0.12 mV of in1 at every corner.
XR1N in1 rst out1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1D in1 rstb in1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68

* interstage capacitor, so the second stage zeroes its own trip point
XC2 out1 in2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* second reset, a few ns after the first
* out1 takes the first switch's charge as the reset opens. Released later, the second stage
* zeroes on out1 after that step, which would otherwise lift out2 past the NOR's trip.
XDI1P rstd_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDI1N rstd_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDI2P rstd rstd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDI2N rstd rstd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage, common source on a vbp_cmp source
* out2 rests at the lvt device's gate voltage, 0.45 to 0.55 V, well under the NOR's trip, so
* cmp stays low as the reset opens and rises only on a decision.
XP2S out2 vbp_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out2 in2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2N in2 rstd out2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2D in2 rstd_b in2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* output NORs with reset
* A long pull-down and wide pull-ups put the first NOR's trip at 0.69 V (sf_cold) to 0.99 V
* (tt), above out2's rest. The series rst PMOS keeps it from drawing current in reset. The second
* NOR restores the polarity, so cmp = vdd when the bus rose.
XP3A y3 rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B y out2 y3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3A y out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3B y rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4A c4 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4B cmp y c4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4A cmp y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN4B cmp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends comparator
