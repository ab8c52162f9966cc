* park_load: diode-connected replica of three sampling cells
.subckt park_load t vbp vbpc vbnc vdd vss

* Three cell replicas in parallel. Up to three parked terminals of about 1 uA each land here, and a single replica would leave the window below -0.5 uA.
* Each J source is two w=1 l=4 units, the J unit of the cell.

* replica a
XJA1 ja vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJA2 ja vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJCA t vbpc ja vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMA xa t vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=12 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMCA t vbnc xa vss sky130_fd_pr__nfet_01v8_lvt w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58

* replica b
XJB1 jb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJB2 jb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJCB t vbpc jb vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB xb t vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=12 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMCB t vbnc xb vss sky130_fd_pr__nfet_01v8_lvt w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58

* replica c
XJC1 jc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJC2 jc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJCC t vbpc jc vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC xc t vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=12 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMCC t vbnc xc vss sky130_fd_pr__nfet_01v8_lvt w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58

.ends park_load
