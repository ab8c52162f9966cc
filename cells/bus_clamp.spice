* bus_clamp: replica-referenced high and low clamps for bus_sum
.subckt bus_clamp bus en enb vbp_aux vdd vss

* high clamp sense
* Memory replica 1.7 times longer, so it trips about 70 mV above the cells' sampling voltage at J
XHE hj enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The J replica runs from a line of its own and has no cascodes. Switched on the cells' vbp,
* vbpc and vbnc, it kicked every cell's J by 2 to 4 nA after each compare phase.
XHJ yh vbp_aux hj vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHS yh bus hs vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
XHSE hs en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* high clamp output and disable pull-up
XHC vss yh bus vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller capacitor across the sense stage keeps the clamp loop from ringing
XHM yh bus sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XHD yh en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low clamp sense
* Memory replica 1.7 times shorter, so it trips about 70 mV below the sampling voltage
XLE lj enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLJ zl vbp_aux lj vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS zl bus vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=7 ad=0.464 as=0.464 pd=3.78 ps=3.78

* low clamp output and disable pull-down
XLC vdd zl bus vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLM zl bus sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XLD zl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bus_clamp
