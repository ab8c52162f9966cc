* hold: held-current error of every cell after a 10 us hold, terminal at the window edges
.include cells/nanoamp_core.spice
.options num_threads=1 reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-17 method=gear
.param tsample=2.42u edge=5n

* window edges
* Terminal extremes that convert printed at each corner, rounded outward to 5 mV. The three
* 1.6 V corners share one window, the widest of their own (0.643 to 0.927 V at sf_cold).
.param vlow='vdd < 1.7 ? 0.640 : (vdd < 1.9 ? 0.660 : 0.625)'
.param vhigh='vdd < 1.7 ? 0.930 : (vdd < 1.9 ? 0.865 : 0.845)'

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

* one clock edge ends every sample, and the same edge through the routing drivers lets go
Vs s 0 pwl(0 {vdd} {tsample} {vdd} {tsample+edge} 0)
Ve e 0 pwl(0 0 {tsample} 0 {tsample+edge} {vdd})

* edge tap
* A wide lvt gate pins the terminal at its edge once the cell holds.
.subckt edge_tap a b on onb vdd vss
XN a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends edge_tap

* one test point: bench source while the cell samples, window edge while it holds
* The source moves to its own dummy load when the cell lets go, as the input does in the macro,
* because an open 100 Meg source rails within microseconds and leaks back through the off switch.
.subckt hold_point b edge ret ron ronb eon eonb vbp vbpc vbnc vdd current=0
* The bus load sits behind the route switch, as every bus does in the macro. On the terminal
* itself it took about half of the sampling switch's channel charge away from the hold node.
Cb i 0 0.3p
Xr b i ron ronb vdd 0 route_switch
Xe b edge eon eonb vdd 0 edge_tap
Isrc 0 i dc {current}
Rsrc i ret 100meg
Csrc i ret 1p
Xs i d eon eonb vdd 0 route_switch
Xd d vbp vbpc vbnc vdd vdd 0 dummy_load
.ends hold_point

* one core, each cell on its own sampling driver as in the macro, comparator held in reset
* The meters between each terminal (t) and its test point (b) sit in the top level.
.subckt hold_core ta tb tc ba bb bc edge ret s e vbp vbpc vbnc vbp_aux vbn_cmp vbp_cmp vdd
+ current_a=0 current_b=0 current_c=0
XCORE ta tb tc sa_on sa_off sb_on sb_off sc_on sc_off ret vdd 0 cmp vbp vbpc vbp_aux vbn_cmp vbp_cmp vdd 0 nanoamp_core
XDA s sa_on sa_off vdd 0 sample_driver
XDB s sb_on sb_off vdd 0 sample_driver
XDC s sc_on sc_off vdd 0 sample_driver
XDR s ron ronb vdd 0 switch_driver
XDE e eon eonb vdd 0 switch_driver
XPA ba edge ret ron ronb eon eonb vbp vbpc vbnc vdd hold_point current={current_a}
XPB bb edge ret ron ronb eon eonb vbp vbpc vbnc vdd hold_point current={current_b}
XPC bc edge ret ron ronb eon eonb vbp vbpc vbnc vdd hold_point current={current_c}
.ends hold_core

* ladder from 2 to 1024 nA, sunk (positive) and sourced, at both window edges
* points 1 to 12 hold into the low edge, 13 to 24 into the high edge
XH1 t1 t2 t3 b1 b2 b3 elo ret s e vbp vbpc vbnc vbp_aux vbn_cmp vbp_cmp vdd hold_core
+ current_a=2n current_b=8n current_c=32n
XH2 t4 t5 t6 b4 b5 b6 elo ret s e vbp vbpc vbnc vbp_aux vbn_cmp vbp_cmp vdd hold_core
+ current_a=128n current_b=512n current_c=1024n
XH3 t7 t8 t9 b7 b8 b9 elo ret s e vbp vbpc vbnc vbp_aux vbn_cmp vbp_cmp vdd hold_core
+ current_a=-2n current_b=-8n current_c=-32n
XH4 t10 t11 t12 b10 b11 b12 elo ret s e vbp vbpc vbnc vbp_aux vbn_cmp vbp_cmp vdd hold_core
+ current_a=-128n current_b=-512n current_c=-1024n
XH5 t13 t14 t15 b13 b14 b15 ehi ret s e vbp vbpc vbnc vbp_aux vbn_cmp vbp_cmp vdd hold_core
+ current_a=2n current_b=8n current_c=32n
XH6 t16 t17 t18 b16 b17 b18 ehi ret s e vbp vbpc vbnc vbp_aux vbn_cmp vbp_cmp vdd hold_core
+ current_a=128n current_b=512n current_c=1024n
XH7 t19 t20 t21 b19 b20 b21 ehi ret s e vbp vbpc vbnc vbp_aux vbn_cmp vbp_cmp vdd hold_core
+ current_a=-2n current_b=-8n current_c=-32n
XH8 t22 t23 t24 b22 b23 b24 ehi ret s e vbp vbpc vbnc vbp_aux vbn_cmp vbp_cmp vdd hold_core
+ current_a=-128n current_b=-512n current_c=-1024n

* terminal meters
Vm1 t1 b1 0
Vm2 t2 b2 0
Vm3 t3 b3 0
Vm4 t4 b4 0
Vm5 t5 b5 0
Vm6 t6 b6 0
Vm7 t7 b7 0
Vm8 t8 b8 0
Vm9 t9 b9 0
Vm10 t10 b10 0
Vm11 t11 b11 0
Vm12 t12 b12 0
Vm13 t13 b13 0
Vm14 t14 b14 0
Vm15 t15 b15 0
Vm16 t16 b16 0
Vm17 t17 b17 0
Vm18 t18 b18 0
Vm19 t19 b19 0
Vm20 t20 b20 0
Vm21 t21 b21 0
Vm22 t22 b22 0
Vm23 t23 b23 0
Vm24 t24 b24 0

.control
save vm1#branch vm2#branch vm3#branch vm4#branch vm5#branch vm6#branch vm7#branch vm8#branch vm9#branch vm10#branch vm11#branch vm12#branch vm13#branch vm14#branch vm15#branch vm16#branch vm17#branch vm18#branch vm19#branch vm20#branch vm21#branch vm22#branch vm23#branch vm24#branch
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(ehi) v(elo)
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
