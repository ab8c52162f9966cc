* bus_clamp: replica-referenced high and low clamps for bus_sum
.subckt bus_clamp bus en enb vbp vbpc vbnc vdd vss

* high clamp sense
* Memory replica 1.7 times longer, so it trips about 70 mV above the cells' sampling voltage at J
XHE hj enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHJ hc vbp hj vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHJC yh vbpc hc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHSC yh vbnc hx vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=3 ad=1.305 as=1.305 pd=9.58 ps=9.58
XHS hx bus hs vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=20 ad=0.464 as=0.464 pd=3.78 ps=3.78
XHSE hs en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* high clamp output and disable pull-up
XHC vss yh bus vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller capacitor across the sense stage keeps the clamp loop from ringing
XHM yh bus sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XHD yh en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low clamp sense
* Memory replica 1.7 times shorter, so it trips about 70 mV below the sampling voltage
XLE lj enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLJ lc vbp lj vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLJC zl vbpc lc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSC zl vbnc lx vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=3 ad=1.305 as=1.305 pd=9.58 ps=9.58
XLS lx bus vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=7 ad=0.464 as=0.464 pd=3.78 ps=3.78

* low clamp output and disable pull-down
XLC vdd zl bus vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLM zl bus sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XLD zl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bus_clamp
