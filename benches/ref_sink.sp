ref_sink testbench

.option num_threads=1
.option method=gear
* pin voltage at tt with 512 nA
.param pin_tt=0.600
.param edge=2n gap=2n

Vdd vdd 0 {vdd}

* master current, 100 MOhm and 1 pF returned to the pin's tt voltage
Vreturn return 0 {pin_tt}
Iref return source 512n
Rref source return 100Meg
Cref source return 1p
Vpin source iref 0

* vncas from the bias generator, on the reference's own vnref
XBIAS vnref vbp vbpc vbnc vncas vbn_cmp vbp_cmp vbp_aux 0 vdd vdd 0 bias_gen
* steering: dumped to 10 us, on the bus to 30 us, dumped after, break before make
Von on 0 pwl(0 0 {10u+gap} 0 {10u+gap+edge} {vdd} 30u {vdd} {30u+edge} 0)
Vonb onb 0 pwl(0 {vdd} {10u+gap} {vdd} {10u+gap+edge} 0 30u 0 {30u+edge} {vdd})
Vdump dump 0 pwl(0 {vdd} 10u {vdd} {10u+edge} 0 {30u+gap} 0 {30u+gap+edge} {vdd})
Vdumpb dumpb 0 pwl(0 0 10u 0 {10u+edge} {vdd} {30u+gap} {vdd} {30u+gap+edge} 0)

* bus held through an ammeter, at the low window edge to 20 us, then at the high edge
Vout out 0 pwl(0 0.7 20u 0.7 {20u+edge} 1.15)

XREF iref vnref vncas out on onb dump dumpb vdd 0 ref_sink

.control
save iref vncas xref.iref_x xref.out_x i(vpin) i(vout)
tran 2n 40u

* static error at both window edges, last microsecond of each plateau
let pin_current = -1
let out_current_low = -1
let out_current_high = -1
let pin_v = -1
meas tran pin_current avg i(vpin) from=18u to=19u
meas tran pin_v avg v(iref) from=18u to=19u
meas tran out_current_low avg i(vout) from=18u to=19u
meas tran out_current_high avg i(vout) from=28u to=29u
meas tran x_input avg v(xref.iref_x) from=18u to=19u
meas tran x_output avg v(xref.out_x) from=18u to=19u
meas tran vncas_bench avg v(vncas) from=18u to=19u

* charge moved at each switching, beyond the steady current
meas tran charge_on integ i(vout) from=9.9u to=11u
meas tran charge_off integ i(vout) from=29.9u to=31u
let glitch_on_fc = (charge_on - (1u - 3n)*out_current_low)*1e15
let glitch_off_fc = (charge_off - 101n*out_current_high)*1e15

if pin_current < 0 or out_current_low > 0 or out_current_high > 0 or pin_v < 0
  echo "a measure failed"
  quit
end
let error_low = abs(-out_current_low - pin_current)*1e9
let error_high = abs(-out_current_high - pin_current)*1e9
let ref_error_na = max(error_low, error_high)
echo "error at 0.7 V $&error_low nA, at 1.15 V $&error_high nA"
echo "cascode sources $&x_input $&x_output V, vncas $&vncas_bench V"
echo "glitch_on_fc = $&glitch_on_fc"
echo "glitch_off_fc = $&glitch_off_fc"
echo "ref_error_na = $&ref_error_na"
echo "pin_v = $&pin_v"
.endc
.end
