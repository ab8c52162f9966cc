* bias_gen start-up after power-down release and after a supply ramp
.option num_threads=1 method=gear

* two copies of the block share nothing: A wakes from power-down, B sees the supply ramp
.param tpd=5u tramp=100u tstop=250u

* copy A supplies, pd released at tpd with 10 ns edges
va_vdd vdd_a 0 {vdd}
va_pd pd_a 0 pwl(0 {vdd} {tpd} {vdd} {tpd+10n} 0)
va_pdb pdb_a 0 pwl(0 0 {tpd} 0 {tpd+10n} {vdd})
va_sup vdd_a vdd_bias_a 0

* copy B supply ramps from 0 with pd low, so pdb follows the supply
vb_vdd vdd_b 0 pwl(0 0 {tramp} {vdd})
vb_sup vdd_b vdd_bias_b 0

* iref sources, 512 nA with 100 Meg and 1 pF returned to the pin's typical voltage
* the upstream mirror cannot drive the pin above its own supply, so a pfet clamps it to vdd
ia_ref ret_a iref_a 512n
ra_iref ret_a iref_a 100meg
ca_iref ret_a iref_a 1p
va_ret ret_a 0 0.6
xa_clamp vdd_a vdd_a iref_a vdd_a sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ib_ref ret_b iref_b 512n
rb_iref ret_b iref_b 100meg
cb_iref ret_b iref_b 1p
vb_ret ret_b 0 0.6
xb_clamp vdd_b vdd_b iref_b vdd_b sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xa iref_a vbp_a vbpc_a vbnc_a vncas_a vbn_cmp_a vbp_cmp_a vbp_aux_a pd_a pdb_a vdd_bias_a 0 bias_gen
xb iref_b vbp_b vbpc_b vbnc_b vncas_b vbn_cmp_b vbp_cmp_b vbp_aux_b 0 vdd_b vdd_bias_b 0 bias_gen
xa_in iref_a vncas_a ref_input
xb_in iref_b vncas_b ref_input
xa_load vdd_a vbp_a vbpc_a vbn_cmp_a vbp_cmp_a term_a ja icmp_a loads
xb_load vdd_b vbp_b vbpc_b vbn_cmp_b vbp_cmp_b term_b jb icmp_b loads
va_term term_a 0 1.0
vb_term term_b 0 pwl(0 0 {tramp} 1.0)
va_j ja term_a 0
vb_j jb term_b 0
va_cmp term_a icmp_a 0
vb_cmp term_b icmp_b 0

* iref input of ref_sink (stand-in until that cell exists)
* each w=4 l=25 unit is two l=12.5 devices in series, because the nfet_01v8 bins stop at l=20
.subckt ref_input iref vncas
xc1 iref vncas x 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 iref vncas x 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3 iref vncas x 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 iref vncas x 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1a x iref d1 0 sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd1b d1 iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2a x iref d2 0 sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2b d2 iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3a x iref d3 0 sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3b d3 iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4a x iref d4 0 sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4b d4 iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ref_input

* J sources of three cells, dummy and park load, and both comparator bias devices
* the first J pair and the comparator nfet are the measured ones
.subckt loads vdd vbp vbpc vbn_cmp vbp_cmp term jmeas cmeas
xs1a m1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1b m1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1 jmeas vbpc m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2a m2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b m2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 term vbpc m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3a m3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3b m3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3 term vbpc m3 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4a m4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4b m4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 term vbpc m4 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs5a m5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5b m5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 term vbpc m5 vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn cmeas vbn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp term vbp_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends loads

.save i(va_j) i(vb_j) i(va_cmp) i(vb_cmp) i(va_sup) i(vb_sup)
.save v(vbp_a) v(vbpc_a) v(vbnc_a) v(vncas_a) v(vbn_cmp_a) v(vbp_cmp_a)

.control
tran 20n 250u 0 50n

* final values from the last 10 us
meas tran ja_end avg i(va_j) from=240u to=250u
meas tran jb_end avg i(vb_j) from=240u to=250u
meas tran ca_end avg i(va_cmp) from=240u to=250u
meas tran cb_end avg i(vb_cmp) from=240u to=250u

* last exit from the 1 % band, preset so that a failed measure blocks the figure
let ja_last = 0
let jb_last = 0
let ca_last = 0
let cb_last = 0
let ja_err = abs(i(va_j) - ja_end) - 0.01*abs(ja_end)
let jb_err = abs(i(vb_j) - jb_end) - 0.01*abs(jb_end)
let ca_err = abs(i(va_cmp) - ca_end) - 0.01*abs(ca_end)
let cb_err = abs(i(vb_cmp) - cb_end) - 0.01*abs(cb_end)
meas tran ja_last when ja_err=0 cross=last
meas tran jb_last when jb_err=0 cross=last
meas tran ca_last when ca_err=0 cross=last
meas tran cb_last when cb_err=0 cross=last

* power-down and active supply current of copy A
meas tran ipd_avg avg i(va_sup) from=1u to=4.5u
meas tran iact_avg avg i(va_sup) from=240u to=250u

meas tran vbp_end avg v(vbp_a) from=240u to=250u
meas tran vbpc_end avg v(vbpc_a) from=240u to=250u
meas tran vbnc_end avg v(vbnc_a) from=240u to=250u
meas tran vncas_end avg v(vncas_a) from=240u to=250u
meas tran vbn_cmp_end avg v(vbn_cmp_a) from=240u to=250u
meas tran vbp_cmp_end avg v(vbp_cmp_a) from=240u to=250u

* a missing measure or a signal still moving near the end prints no figure
let ok = 1
if ja_end < 1u or jb_end < 1u or ca_end < 0.2u or cb_end < 0.2u
  let ok = 0
end
if ja_last < 5u or jb_last < 5u or ca_last < 5u or cb_last < 5u
  let ok = 0
end
if ja_last > 230u or jb_last > 230u or ca_last > 230u or cb_last > 230u
  let ok = 0
end
if ok = 1
  let pd_us = (max(ja_last, ca_last) - 5u)*1e6
  let ramp_us = (max(jb_last, cb_last) - 100u)*1e6
  if ramp_us < 0
    let ramp_us = 0
  end
  let settle = max(pd_us, ramp_us)
  echo "settle_us = $&settle"
  echo "settle_pd_us = $&pd_us"
  echo "settle_ramp_us = $&ramp_us"
end
let j_ua = ja_end*1e6
let cmp_ua = ca_end*1e6
let ipd_na = ipd_avg*1e9
let iact_ua = iact_avg*1e6
echo "j_ua = $&j_ua"
echo "icmp_ua = $&cmp_ua"
echo "idd_pd_na = $&ipd_na"
echo "idd_active_ua = $&iact_ua"
echo "vbp_v = $&vbp_end"
echo "vbpc_v = $&vbpc_end"
echo "vbnc_v = $&vbnc_end"
echo "vncas_v = $&vncas_end"
echo "vbn_cmp_v = $&vbn_cmp_end"
echo "vbp_cmp_v = $&vbp_cmp_end"
.endc

.end
