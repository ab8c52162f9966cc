* si_cell: cascoded class-A switched-current memory cell
.subckt si_cell t s sb vbp vbpc vbp_aux vdd vss

* J source and cascode
* Every pfet on vbp is built from this w=1 l=4 unit, so the models' narrow-width effect (24%
* more current per width than w=2) leaves each copy at J and the units can be interleaved.
XJ1 j vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ2 j vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The cascode is wide so that its Vgs stays low, which keeps the J source saturated at 1.6 V and
* -40 C, where vbpc bottoms out near vss.
XJC t vbpc j vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* memory and regulated cascode
* Wide lvt memory, about 0.35 V of saturation voltage at 2.56 uA and tt
XM x g vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=12 ad=0.464 as=0.464 pd=3.78 ps=3.78
* Wide cascode runs near weak inversion and needs little headroom. It stays short, because above
* a few MHz the capacitance on x lets its channel noise through to the hold node (37 uV at tt
* with w=9 l=6, 12 uV now).
XMC t nc x vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=3 ad=1.305 as=1.305 pd=9.58 ps=9.58
* The booster holds the memory's drain at its own Vgs, about 0.4 V at tt, wherever the terminal
* goes. A plain cascode on a fixed gate lost 0.1 to 0.3 nA each time a held cell drove a bus
* 0.1 V away from the voltage at which it sampled. A small gate keeps the capacitance on x low.
XBN nc x vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 0.11 uA from the unfiltered J line, which keeps its kicks off the filtered vbp
XBP nc vbp_aux vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold capacitor
* The largest that still settles in the one-clock window. After 2.4 us a 640 nA step leaves
* 0.08 nA at fs_hot, where gm is lowest, and w=l=28 would leave 0.23 nA.
XCH g vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* sampling switch
* lvt NMOS because the hold node sits up to 1.15 V, where a standard device is nearly off at 1.6 V and -40 C
XSN t s g vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.15 ad=0.255 as=0.255 pd=2.34 ps=2.34
* The NMOS is a little over twice its dummy and the PMOS wider still. What their dummies leave
* sets the offset of every transfer, within 0.1 nA for A and B at tt, and the PMOS share holds fs_hot back
* toward the cold corners.
XSP t sb g vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* dummy switch
* Both halves at the kit's minimum width, so the switches' widths set the balance (hold bench,
* five corners, extracted core)
XDN g sb g vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP g s g vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends si_cell
