* ref_sink: cascoded 1:1 mirror of the master current, steered to the bus or a dump
.subckt ref_sink iref vnref vncas out on onb dump dumpb vdd vss

* mirror units, 128 nA each, 100 um2 of gate each for matching
* The models stop at l=20, so each w=4 l=25 unit is two l=12.5 halves in series.
* Units are written in ABBA order (A input, B output) for the common-centroid layout.
XA1U iref_x vnref a1 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA1L a1 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1U out_x vnref b1 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1L b1 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2U out_x vnref b2 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2L b2 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2U iref_x vnref a2 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2L a2 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3U iref_x vnref a3 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3L a3 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3U out_x vnref b3 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3L b3 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4U out_x vnref b4 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB4L b4 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA4U iref_x vnref a4 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA4L a4 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascodes, four w=4 l=1 a side at 128 nA each, the unit that bias_gen replicates for vncas
XAC1 iref vncas iref_x vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC1 drain vncas out_x vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC2 drain vncas out_x vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAC2 iref vncas iref_x vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAC3 iref vncas iref_x vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC3 drain vncas out_x vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBC4 drain vncas out_x vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAC4 iref vncas iref_x vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode strap from the input cascode drain to the vnref pin
RSTRAP iref vnref sky130_fd_pr__res_generic_m1 w=0.5 l=2

* steering
* NMOS-only switches act as a second cascode, so the drain sits near vdd minus one Vgs in
* either state. That keeps the switch-over charge small and leaves each off switch with its
* gate far below both terminals, where a PMOS to vdd would leak nanoamps at ff_hot.
* dumpb is not needed, and a dummy driven by onb cancels the injection of the bus switch.
XON out on drain vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOND out onb out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDUMP vdd dump drain vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ref_sink
