* dummy_load: diode-connected replica of a sampling cell
.subckt dummy_load t vbp vbpc vbnc pdb vdd vss

* J source and cascode
* two J units, as in the cell
XJ1 j vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ2 j vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJC t vbpc j vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* memory and cascode, gate tied to the terminal
* A plain wire replaces the sampling switch. The switch carries no DC current, so the wire gives the same voltage and adds no leakage or control pins.
XM x t vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=12 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMC t vbnc x vss sky130_fd_pr__nfet_01v8_lvt w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58

* input path in power-down
* The potentiostat keeps drawing current out of iin while the J source is off. A PMOS diode
* from vdd supplies it and holds the pin near its active voltage, and it draws nothing else.
* One diode, because the pfet's threshold is near 1 V and two in series pulled the pin below vss.
XPDS pd1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1 t t pd1 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dummy_load
