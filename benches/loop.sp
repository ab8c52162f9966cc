* si_cell sampling loop gain and switch on-resistance
* The loop is broken inside the cell, so this bench runs the cell's schematic and not the drawn core.
.include cells/si_cell.spice
.options num_threads=1

Vdd vdd 0 {vdd}
Vs s 0 {vdd}
Vsb sb 0 0
Vret ret 0 0.75

* master current into the reference sink, which makes vnref for the bias generator
Vrefret rret 0 0.600
Iref rret iref 512n
Rref iref rret 100meg
Cref iref rret 1p
Xsink iref vnref vncas refout 0 vdd vdd 0 vdd 0 ref_sink
Xbias vnref vbp vbpc vbnc vncas vbn_cmp vbp_cmp vbp_aux 0 vdd vdd 0 bias_gen

* si_cell with the memory gate on its own pin for the loop break
* Devices must stay identical to cells/si_cell.spice, and the deck checks this against a real cell below.
.subckt si_cell_open t s sb hold gate vbp vbpc vbp_aux vdd vss
XJ1 j vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ2 j vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJC t vbpc j vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM x gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=12 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMC t nc x vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=3 ad=1.305 as=1.305 pd=9.58 ps=9.58
XBN nc x vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP nc vbp_aux vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCH hold vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XSN t s hold vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSP t sb hold vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XDN hold sb hold vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDP hold s hold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends si_cell_open

* sampling 2 nA, sinking into t
X1 t1 s sb h1 g1 vbp vbpc vbp_aux vdd 0 si_cell_open
Vi1 g1 h1 dc 0 ac 1
Xr1 t1 b1 s sb vdd 0 route_switch
Cb1 b1 ret 0.3p
Rb1 b1 ret 100meg
Ib1 0 b1 dc 2n

* sampling 2 nA, sourcing out of t
X2 t2 s sb h2 g2 vbp vbpc vbp_aux vdd 0 si_cell_open
Vi2 g2 h2 dc 0 ac 1
Xr2 t2 b2 s sb vdd 0 route_switch
Cb2 b2 ret 0.3p
Rb2 b2 ret 100meg
Ib2 0 b2 dc -2n

* sampling 1024 nA, sinking into t
X3 t3 s sb h3 g3 vbp vbpc vbp_aux vdd 0 si_cell_open
Vi3 g3 h3 dc 0 ac 1
Xr3 t3 b3 s sb vdd 0 route_switch
Cb3 b3 ret 0.3p
Rb3 b3 ret 100meg
Ib3 0 b3 dc 1024n

* sampling 1024 nA, sourcing out of t
X4 t4 s sb h4 g4 vbp vbpc vbp_aux vdd 0 si_cell_open
Vi4 g4 h4 dc 0 ac 1
Xr4 t4 b4 s sb vdd 0 route_switch
Cb4 b4 ret 0.3p
Rb4 b4 ret 100meg
Ib4 0 b4 dc -1024n

* reference cell at the 1024 nA sink point
Xref tref s sb vbp vbpc vbp_aux vdd 0 si_cell
Xrref tref bref s sb vdd 0 route_switch
Cbref bref ret 0.3p
Rbref bref ret 100meg
Ibref 0 bref dc 1024n

* on-resistance, hold node swept with 1 mV across the switch
Xron tron s sb hron hron vbp vbpc vbp_aux vdd 0 si_cell_open
Vtron tron 0 0.8
Vhron hron tron -1m

.control
save v(g1) v(h1) v(g2) v(h2) v(g3) v(h3) v(g4) v(h4) v(t3) v(tref) vhron#branch

dc Vtron 0.801 1.151 0.01
let ron = 1e-3/abs(i(vhron))/1e3
let ronmax = vecmax(ron)
let ronmin = vecmin(ron)
echo "ron_min_kohm = $&ronmin"
set ronvalue = "$&ronmax"

op
let match = abs(v(t3) - v(tref))
echo "open_copy_mismatch_v = $&match"
set matched = 1
if match > 1e-4
  set matched = 0
end

ac dec 40 1k 10g
let ok = 1
let pm = 1e3
foreach k 1 2 3 4
  let lg = -v(h$k)/v(g$k)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  let fc = -1
  meas ac fc when lgdb=0 fall=1
  if fc < 0
    let ok = 0
  else
    let phc = 1e3
    meas ac phc find lgph at=fc
    let margin = 180 + phc
    if phc > 999
      let ok = 0
    end
    echo "case $k crossover_hz = $&fc margin_deg = $&margin"
    if margin < pm
      let pm = margin
    end
  end
end

if $matched = 0
  let ok = 0
end
if ok > 0
  echo "phase_margin_deg = $&pm"
  echo "ron_kohm = $ronvalue"
end
.endc
.end
