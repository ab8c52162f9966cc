* si_cell held-current error after a 10 us hold
.options num_threads=1 reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17 method=gear
.param tsample=2.42u troute={tsample+20n}

* window edges
* The top edge is 1.05 V at 1.6 V, where the J source and its cascode have 0.55 V between them.
.param vlow=0.7 vhigh='min(1.15, vdd-0.55)'

Vdd vdd 0 {vdd}
Vret ret 0 0.75
Velo elo 0 {vlow}
Vehi ehi 0 {vhigh}

* master current into the reference sink, which makes vnref for the bias generator
Vrefret rret 0 0.600
Iref rret iref 512n
Rref iref rret 100meg
Cref iref rret 1p
Xsink iref vnref vncas refout 0 vdd vdd 0 vdd 0 ref_sink
Xbias vnref vbp vbpc vbnc vncas vbn_cmp vbp_cmp vbp_aux 0 vdd vdd 0 bias_gen

* clocks
* The sampling switch opens at the clock edge and the routing follows 20 ns later.
Vs s 0 pwl(0 {vdd} {tsample} {vdd} {tsample+2n} 0)
Vsb sb 0 pwl(0 0 {tsample} 0 {tsample+2n} {vdd})
Vron ron 0 pwl(0 {vdd} {troute} {vdd} {troute+2n} 0)
Vronb ronb 0 pwl(0 0 {troute} 0 {troute+2n} {vdd})
Veon eon 0 pwl(0 0 {troute} 0 {troute+2n} {vdd})
Veonb eonb 0 pwl(0 {vdd} {troute} {vdd} {troute+2n} 0)

* edge tap
* A wide lvt gate pins the terminal at its edge. Through a route_switch the terminal sat up to
* 0.16 V inside the window at 1.6 V and -40 C, because that switch barely conducts mid-window there.
.subckt edge_tap a b on onb vdd vss
XN a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends edge_tap

* One cell per point. Each samples its bench source from the operating point on, then holds into an edge.
* The source moves to its own dummy load when the cell lets go, as the input does in the macro,
* because an open 100 Meg source rails within microseconds and leaks back through the off switch.
* sink 2 nA, low edge
X1 t1 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm1 t1 b1 0
Cb1 b1 0 0.3p
Xr1 b1 i1 ron ronb vdd 0 route_switch
Xe1 b1 elo eon eonb vdd 0 edge_tap
I1 0 i1 dc 2n
R1 i1 ret 100meg
C1 i1 ret 1p
Xs1 i1 d1 eon eonb vdd 0 route_switch
Xd1 d1 vbp vbpc vbnc vdd vdd 0 dummy_load

* sink 8 nA, low edge
X2 t2 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm2 t2 b2 0
Cb2 b2 0 0.3p
Xr2 b2 i2 ron ronb vdd 0 route_switch
Xe2 b2 elo eon eonb vdd 0 edge_tap
I2 0 i2 dc 8n
R2 i2 ret 100meg
C2 i2 ret 1p
Xs2 i2 d2 eon eonb vdd 0 route_switch
Xd2 d2 vbp vbpc vbnc vdd vdd 0 dummy_load

* sink 32 nA, low edge
X3 t3 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm3 t3 b3 0
Cb3 b3 0 0.3p
Xr3 b3 i3 ron ronb vdd 0 route_switch
Xe3 b3 elo eon eonb vdd 0 edge_tap
I3 0 i3 dc 32n
R3 i3 ret 100meg
C3 i3 ret 1p
Xs3 i3 d3 eon eonb vdd 0 route_switch
Xd3 d3 vbp vbpc vbnc vdd vdd 0 dummy_load

* sink 128 nA, low edge
X4 t4 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm4 t4 b4 0
Cb4 b4 0 0.3p
Xr4 b4 i4 ron ronb vdd 0 route_switch
Xe4 b4 elo eon eonb vdd 0 edge_tap
I4 0 i4 dc 128n
R4 i4 ret 100meg
C4 i4 ret 1p
Xs4 i4 d4 eon eonb vdd 0 route_switch
Xd4 d4 vbp vbpc vbnc vdd vdd 0 dummy_load

* sink 512 nA, low edge
X5 t5 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm5 t5 b5 0
Cb5 b5 0 0.3p
Xr5 b5 i5 ron ronb vdd 0 route_switch
Xe5 b5 elo eon eonb vdd 0 edge_tap
I5 0 i5 dc 512n
R5 i5 ret 100meg
C5 i5 ret 1p
Xs5 i5 d5 eon eonb vdd 0 route_switch
Xd5 d5 vbp vbpc vbnc vdd vdd 0 dummy_load

* sink 1024 nA, low edge
X6 t6 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm6 t6 b6 0
Cb6 b6 0 0.3p
Xr6 b6 i6 ron ronb vdd 0 route_switch
Xe6 b6 elo eon eonb vdd 0 edge_tap
I6 0 i6 dc 1024n
R6 i6 ret 100meg
C6 i6 ret 1p
Xs6 i6 d6 eon eonb vdd 0 route_switch
Xd6 d6 vbp vbpc vbnc vdd vdd 0 dummy_load

* source 2 nA, low edge
X7 t7 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm7 t7 b7 0
Cb7 b7 0 0.3p
Xr7 b7 i7 ron ronb vdd 0 route_switch
Xe7 b7 elo eon eonb vdd 0 edge_tap
I7 0 i7 dc -2n
R7 i7 ret 100meg
C7 i7 ret 1p
Xs7 i7 d7 eon eonb vdd 0 route_switch
Xd7 d7 vbp vbpc vbnc vdd vdd 0 dummy_load

* source 8 nA, low edge
X8 t8 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm8 t8 b8 0
Cb8 b8 0 0.3p
Xr8 b8 i8 ron ronb vdd 0 route_switch
Xe8 b8 elo eon eonb vdd 0 edge_tap
I8 0 i8 dc -8n
R8 i8 ret 100meg
C8 i8 ret 1p
Xs8 i8 d8 eon eonb vdd 0 route_switch
Xd8 d8 vbp vbpc vbnc vdd vdd 0 dummy_load

* source 32 nA, low edge
X9 t9 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm9 t9 b9 0
Cb9 b9 0 0.3p
Xr9 b9 i9 ron ronb vdd 0 route_switch
Xe9 b9 elo eon eonb vdd 0 edge_tap
I9 0 i9 dc -32n
R9 i9 ret 100meg
C9 i9 ret 1p
Xs9 i9 d9 eon eonb vdd 0 route_switch
Xd9 d9 vbp vbpc vbnc vdd vdd 0 dummy_load

* source 128 nA, low edge
X10 t10 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm10 t10 b10 0
Cb10 b10 0 0.3p
Xr10 b10 i10 ron ronb vdd 0 route_switch
Xe10 b10 elo eon eonb vdd 0 edge_tap
I10 0 i10 dc -128n
R10 i10 ret 100meg
C10 i10 ret 1p
Xs10 i10 d10 eon eonb vdd 0 route_switch
Xd10 d10 vbp vbpc vbnc vdd vdd 0 dummy_load

* source 512 nA, low edge
X11 t11 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm11 t11 b11 0
Cb11 b11 0 0.3p
Xr11 b11 i11 ron ronb vdd 0 route_switch
Xe11 b11 elo eon eonb vdd 0 edge_tap
I11 0 i11 dc -512n
R11 i11 ret 100meg
C11 i11 ret 1p
Xs11 i11 d11 eon eonb vdd 0 route_switch
Xd11 d11 vbp vbpc vbnc vdd vdd 0 dummy_load

* source 1024 nA, low edge
X12 t12 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm12 t12 b12 0
Cb12 b12 0 0.3p
Xr12 b12 i12 ron ronb vdd 0 route_switch
Xe12 b12 elo eon eonb vdd 0 edge_tap
I12 0 i12 dc -1024n
R12 i12 ret 100meg
C12 i12 ret 1p
Xs12 i12 d12 eon eonb vdd 0 route_switch
Xd12 d12 vbp vbpc vbnc vdd vdd 0 dummy_load

* sink 2 nA, high edge
X13 t13 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm13 t13 b13 0
Cb13 b13 0 0.3p
Xr13 b13 i13 ron ronb vdd 0 route_switch
Xe13 b13 ehi eon eonb vdd 0 edge_tap
I13 0 i13 dc 2n
R13 i13 ret 100meg
C13 i13 ret 1p
Xs13 i13 d13 eon eonb vdd 0 route_switch
Xd13 d13 vbp vbpc vbnc vdd vdd 0 dummy_load

* sink 8 nA, high edge
X14 t14 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm14 t14 b14 0
Cb14 b14 0 0.3p
Xr14 b14 i14 ron ronb vdd 0 route_switch
Xe14 b14 ehi eon eonb vdd 0 edge_tap
I14 0 i14 dc 8n
R14 i14 ret 100meg
C14 i14 ret 1p
Xs14 i14 d14 eon eonb vdd 0 route_switch
Xd14 d14 vbp vbpc vbnc vdd vdd 0 dummy_load

* sink 32 nA, high edge
X15 t15 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm15 t15 b15 0
Cb15 b15 0 0.3p
Xr15 b15 i15 ron ronb vdd 0 route_switch
Xe15 b15 ehi eon eonb vdd 0 edge_tap
I15 0 i15 dc 32n
R15 i15 ret 100meg
C15 i15 ret 1p
Xs15 i15 d15 eon eonb vdd 0 route_switch
Xd15 d15 vbp vbpc vbnc vdd vdd 0 dummy_load

* sink 128 nA, high edge
X16 t16 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm16 t16 b16 0
Cb16 b16 0 0.3p
Xr16 b16 i16 ron ronb vdd 0 route_switch
Xe16 b16 ehi eon eonb vdd 0 edge_tap
I16 0 i16 dc 128n
R16 i16 ret 100meg
C16 i16 ret 1p
Xs16 i16 d16 eon eonb vdd 0 route_switch
Xd16 d16 vbp vbpc vbnc vdd vdd 0 dummy_load

* sink 512 nA, high edge
X17 t17 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm17 t17 b17 0
Cb17 b17 0 0.3p
Xr17 b17 i17 ron ronb vdd 0 route_switch
Xe17 b17 ehi eon eonb vdd 0 edge_tap
I17 0 i17 dc 512n
R17 i17 ret 100meg
C17 i17 ret 1p
Xs17 i17 d17 eon eonb vdd 0 route_switch
Xd17 d17 vbp vbpc vbnc vdd vdd 0 dummy_load

* sink 1024 nA, high edge
X18 t18 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm18 t18 b18 0
Cb18 b18 0 0.3p
Xr18 b18 i18 ron ronb vdd 0 route_switch
Xe18 b18 ehi eon eonb vdd 0 edge_tap
I18 0 i18 dc 1024n
R18 i18 ret 100meg
C18 i18 ret 1p
Xs18 i18 d18 eon eonb vdd 0 route_switch
Xd18 d18 vbp vbpc vbnc vdd vdd 0 dummy_load

* source 2 nA, high edge
X19 t19 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm19 t19 b19 0
Cb19 b19 0 0.3p
Xr19 b19 i19 ron ronb vdd 0 route_switch
Xe19 b19 ehi eon eonb vdd 0 edge_tap
I19 0 i19 dc -2n
R19 i19 ret 100meg
C19 i19 ret 1p
Xs19 i19 d19 eon eonb vdd 0 route_switch
Xd19 d19 vbp vbpc vbnc vdd vdd 0 dummy_load

* source 8 nA, high edge
X20 t20 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm20 t20 b20 0
Cb20 b20 0 0.3p
Xr20 b20 i20 ron ronb vdd 0 route_switch
Xe20 b20 ehi eon eonb vdd 0 edge_tap
I20 0 i20 dc -8n
R20 i20 ret 100meg
C20 i20 ret 1p
Xs20 i20 d20 eon eonb vdd 0 route_switch
Xd20 d20 vbp vbpc vbnc vdd vdd 0 dummy_load

* source 32 nA, high edge
X21 t21 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm21 t21 b21 0
Cb21 b21 0 0.3p
Xr21 b21 i21 ron ronb vdd 0 route_switch
Xe21 b21 ehi eon eonb vdd 0 edge_tap
I21 0 i21 dc -32n
R21 i21 ret 100meg
C21 i21 ret 1p
Xs21 i21 d21 eon eonb vdd 0 route_switch
Xd21 d21 vbp vbpc vbnc vdd vdd 0 dummy_load

* source 128 nA, high edge
X22 t22 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm22 t22 b22 0
Cb22 b22 0 0.3p
Xr22 b22 i22 ron ronb vdd 0 route_switch
Xe22 b22 ehi eon eonb vdd 0 edge_tap
I22 0 i22 dc -128n
R22 i22 ret 100meg
C22 i22 ret 1p
Xs22 i22 d22 eon eonb vdd 0 route_switch
Xd22 d22 vbp vbpc vbnc vdd vdd 0 dummy_load

* source 512 nA, high edge
X23 t23 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm23 t23 b23 0
Cb23 b23 0 0.3p
Xr23 b23 i23 ron ronb vdd 0 route_switch
Xe23 b23 ehi eon eonb vdd 0 edge_tap
I23 0 i23 dc -512n
R23 i23 ret 100meg
C23 i23 ret 1p
Xs23 i23 d23 eon eonb vdd 0 route_switch
Xd23 d23 vbp vbpc vbnc vdd vdd 0 dummy_load

* source 1024 nA, high edge
X24 t24 s sb vbp vbpc vbp_aux vdd 0 si_cell
Vm24 t24 b24 0
Cb24 b24 0 0.3p
Xr24 b24 i24 ron ronb vdd 0 route_switch
Xe24 b24 ehi eon eonb vdd 0 edge_tap
I24 0 i24 dc -1024n
R24 i24 ret 100meg
C24 i24 ret 1p
Xs24 i24 d24 eon eonb vdd 0 route_switch
Xd24 d24 vbp vbpc vbnc vdd vdd 0 dummy_load

.control
save vm1#branch vm2#branch vm3#branch vm4#branch vm5#branch vm6#branch vm7#branch vm8#branch vm9#branch vm10#branch vm11#branch vm12#branch vm13#branch vm14#branch vm15#branch vm16#branch vm17#branch vm18#branch vm19#branch vm20#branch vm21#branch vm22#branch vm23#branch vm24#branch
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t6) v(t12) v(ehi) v(elo)
tran 5n 12.45u

* sampling voltages at the current extremes and the window
meas tran vsample_max_v find v(t6) at=2.419e-6
meas tran vsample_min_v find v(t12) at=2.419e-6
meas tran window_high_v find v(ehi) at=2.419e-6
meas tran window_low_v find v(elo) at=2.419e-6
echo "vsample_min_v = $&vsample_min_v"
echo "vsample_max_v = $&vsample_max_v"
echo "window_low_v = $&window_low_v"
echo "window_high_v = $&window_high_v"

let worst_low = 0
let worst_high = 0
let worst_offset = 0
let ok = 1
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let isample = 1e30
  let ihold = 1e30
  let vhold = 1e30
  meas tran isample find i(vm$k) at=2.419e-6
  meas tran ihold find i(vm$k) at=12.42e-6
  meas tran vhold find v(t$k) at=12.42e-6
  if isample > 1e29
    let ok = 0
  end
  if ihold > 1e29
    let ok = 0
  end
  if vhold > 1e29
    let ok = 0
  end
  let err = (ihold - isample)*1e9
  if $k < 13
    let offset = abs(vhold - window_low_v)
  else
    let offset = abs(vhold - window_high_v)
  end
  echo "point $k error $&err nA terminal $&vhold V"
  if offset > worst_offset
    let worst_offset = offset
  end
  if $k < 13
    if abs(err) > worst_low
      let worst_low = abs(err)
    end
  else
    if abs(err) > worst_high
      let worst_high = abs(err)
    end
  end
end

* the figure needs every terminal within 5 mV of its edge
let offset_mv = worst_offset*1e3
echo "terminal_offset_mv = $&offset_mv"
if worst_offset > 5e-3
  let ok = 0
end
if ok > 0
  let worst = worst_low
  if worst_high > worst
    let worst = worst_high
  end
  echo "held_error_na = $&worst"
  echo "held_error_low_edge_na = $&worst_low"
  echo "held_error_high_edge_na = $&worst_high"
end
.endc
.end
