* settle: what is left of a full-range step in a cell's sampling loop after one phase's window
.include cells/si_cell.spice
.options num_threads=1 reltol=1e-5 vntol=1e-7 method=gear

* The step comes 1 us in, the window ends 2.4 us later, and the 2 nA step at 11 us gives the
* cell's gm where it ends up, so the residue reads in nA.
.param tstep=1u window=2.4u edge=5n tgm=11.5u

Vdd vdd 0 {vdd}
Vret ret 0 0.75

* master current into the reference sink, which makes vnref for the bias generator
Vrefret rret 0 0.600
Iref rret iref 512n
Rref iref rret 100meg
Cref iref rret 1p
Xsink iref vnref vncas refout 0 vdd vdd 0 vdd 0 ref_sink
Xbias vnref vbp vbpc vbnc vncas vbn_cmp vbp_cmp vbp_aux 0 vdd vdd 0 bias_gen

Vs s 0 {vdd}
Vsb sb 0 0
Von on 0 {vdd}
Voff off 0 0

* one cell sampling a stepped source through its route switch and bus
.subckt settle_point g vbp vbpc vbp_aux s sb on off vdd first=0 second=0
XCELL t s sb vbp vbpc vbp_aux vdd 0 si_cell
XROUTE t bus on off vdd 0 route_switch
Cbus bus 0 0.3p
Rsrc bus 0 100meg
Isrc 0 bus pwl(0 {first} {tstep} {first} {tstep+edge} {second} {tgm} {second} {tgm+100n} {second+2n})
Vtap g xcell.g 0
.ends settle_point

* Steps as the converter takes them. A and B source 0 to 512 nA and C sinks 0 to 512 nA, so no
* cell sees more than a 512 nA step, or 640 nA once a wrong decision has pushed the residue out.
X1 g1 vbp vbpc vbp_aux s sb on off vdd settle_point first=0 second=-512n
X2 g2 vbp vbpc vbp_aux s sb on off vdd settle_point first=-512n second=0
X3 g3 vbp vbpc vbp_aux s sb on off vdd settle_point first=0 second=512n
X4 g4 vbp vbpc vbp_aux s sb on off vdd settle_point first=512n second=0
X5 g5 vbp vbpc vbp_aux s sb on off vdd settle_point first=0 second=-640n
X6 g6 vbp vbpc vbp_aux s sb on off vdd settle_point first=640n second=0

.control
save v(g1) v(g2) v(g3) v(g4) v(g5) v(g6)
tran 2n 21u
let worst = 0
let ok = 1
foreach k 1 2 3 4 5 6
  let vwindow = 1e30
  let vfinal = 1e30
  let vgm = 1e30
  meas tran vwindow find v(g$k) at=3.4e-6
  meas tran vfinal find v(g$k) at=10.9e-6
  meas tran vgm find v(g$k) at=20.9e-6
  if vgm > 1e29
    let ok = 0
  end
  let residue = 2*(vwindow - vfinal)/(vgm - vfinal)
  echo "case $k residue_na = $&residue"
  if abs(residue) > worst
    let worst = abs(residue)
  end
end
if ok > 0
  echo "settle_error_na = $&worst"
end
.endc
.end
