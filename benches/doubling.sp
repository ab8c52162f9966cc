doubling: C's held current copied into A and B and summed on bus_sum, comparator attached
.include cells/nanoamp_core.spice

* one converter slice: the core, its routing, park load, clamp and next-stage load
.subckt doubling_slice src meter vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux vdd
+ sample_a_on sample_a_off sample_b_on sample_b_off sample_c_on sample_c_off c_src_on c_src_off a_x_on a_x_off b_x_on b_x_off c_x_on c_x_off x_park_on x_park_off a_sum_on a_sum_off b_sum_on b_sum_off sum_out_on sum_out_off a_park_on a_park_off b_park_on b_park_off c_park_on c_park_off sum_park_on sum_park_off cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off clamp_on_on clamp_on_off
XCORE term_a term_b term_c sample_a_on sample_a_off sample_b_on sample_b_off sample_c_on sample_c_off
+ cmp_node cmp_reset_on cmp_reset_off cmp vbp vbpc vbp_aux vbn_cmp vbp_cmp vdd 0 nanoamp_core
XS_c_src term_c src c_src_on c_src_off vdd 0 route_switch
XS_a_x term_a bus_x a_x_on a_x_off vdd 0 route_switch
XS_b_x term_b bus_x b_x_on b_x_off vdd 0 route_switch
XS_c_x term_c bus_x c_x_on c_x_off vdd 0 route_switch
XS_x_park bus_x park x_park_on x_park_off vdd 0 route_switch
XS_a_sum term_a bus_sum a_sum_on a_sum_off vdd 0 route_switch
XS_b_sum term_b bus_sum b_sum_on b_sum_off vdd 0 route_switch
XS_sum_out bus_sum meter sum_out_on sum_out_off vdd 0 route_switch
XS_a_park term_a park a_park_on a_park_off vdd 0 route_switch
XS_b_park term_b park b_park_on b_park_off vdd 0 route_switch
XS_c_park term_c park c_park_on c_park_off vdd 0 route_switch
XS_sum_park bus_sum park sum_park_on sum_park_off vdd 0 route_switch
XS_cmp_in bus_sum cmp_node cmp_in_on cmp_in_off vdd 0 route_switch
XPARK park vbp vbpc vbnc vdd 0 park_load
* As in the converter, the clamp rests on the park node while the output is taken
XS_clamp_sum clamp_node bus_sum clamp_on_on clamp_on_off vdd 0 route_switch
XS_clamp_park clamp_node park clamp_on_off clamp_on_on vdd 0 route_switch
XCLAMP clamp_node vdd 0 vbp_aux vdd 0 bus_clamp
XLOAD_P cmp_seen cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOAD_N cmp_seen cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* wire load estimates
CW_sum bus_sum 0 100f
CW_x bus_x 0 100f
CW_park park 0 50f
.ends doubling_slice

Vdd vdd 0 {vdd}

* bias from the master current, reference output dumped
IREF 0 iref 512n
RREF iref iref_return 100meg
VREF_RETURN iref_return 0 {iref_pin_tt}
CREF iref 0 1p
XREF iref vnref vncas ref_out 0 vdd ref_dump_on ref_dump_off vdd 0 ref_sink
XBIAS vnref vbp vbpc vbnc vncas vbn_cmp vbp_cmp vbp_aux 0 vdd vdd 0 bias_gen

* control sequence with real edges, through the converter's own drivers
* phases of 2.5 us from 50 us: C samples, A samples, B samples, compare, output
V_sample_a sample_a 0 pwl(0u 0 52.5u 0 52.505u {vdd} 55u {vdd} 55.005u 0)
V_sample_b sample_b 0 pwl(0u 0 55u 0 55.005u {vdd} 57.5u {vdd} 57.505u 0)
V_sample_c sample_c 0 pwl(0u 0 50u 0 50.005u {vdd} 52.5u {vdd} 52.505u 0)
V_c_src c_src 0 pwl(0u 0 50u 0 50.005u {vdd} 52.5u {vdd} 52.505u 0)
V_src_dummy src_dummy 0 pwl(0u {vdd} 50u {vdd} 50.005u 0 52.5u 0 52.505u {vdd})
V_a_x a_x 0 pwl(0u 0 52.5u 0 52.505u {vdd} 55u {vdd} 55.005u 0)
V_b_x b_x 0 pwl(0u 0 55u 0 55.005u {vdd} 57.5u {vdd} 57.505u 0)
V_c_x c_x 0 pwl(0u 0 52.5u 0 52.505u {vdd} 57.5u {vdd} 57.505u 0)
V_x_park x_park 0 pwl(0u {vdd} 52.5u {vdd} 52.505u 0 57.5u 0 57.505u {vdd} 62.5u {vdd} 62.505u 0)
V_a_sum a_sum 0 pwl(0u 0 57.5u 0 57.505u {vdd} 62.5u {vdd} 62.505u 0)
V_b_sum b_sum 0 pwl(0u 0 57.5u 0 57.505u {vdd} 62.5u {vdd} 62.505u 0)
V_sum_out sum_out 0 pwl(0u 0 60u 0 60.005u {vdd} 62.5u {vdd} 62.505u 0)
V_a_park a_park 0 pwl(0u {vdd} 52.5u {vdd} 52.505u 0 55u 0 55.005u {vdd} 57.5u {vdd} 57.505u 0)
V_b_park b_park 0 pwl(0u {vdd} 55u {vdd} 55.005u 0)
V_c_park c_park 0 pwl(0u {vdd} 50u {vdd} 50.005u 0 57.5u 0 57.505u {vdd} 62.5u {vdd} 62.505u 0)
V_sum_park sum_park 0 pwl(0u {vdd} 57.5u {vdd} 57.505u 0)
V_cmp_in cmp_in 0 pwl(0u 0 55u 0 55.005u {vdd} 60u {vdd} 60.005u 0)
V_cmp_reset cmp_reset 0 pwl(0u {vdd} 57.5u {vdd} 57.505u 0 60u 0 60.005u {vdd} 62.5u {vdd} 62.505u 0)
V_ref_dump ref_dump 0 pwl(0u {vdd} 62.5u {vdd} 62.505u 0)
V_clamp_on clamp_on 0 pwl(0u {vdd} 60u {vdd} 60.005u 0 62.5u 0 62.505u {vdd})
XD_sample_a sample_a sample_a_on sample_a_off vdd 0 sample_driver
XD_sample_b sample_b sample_b_on sample_b_off vdd 0 sample_driver
XD_sample_c sample_c sample_c_on sample_c_off vdd 0 sample_driver
XD_c_src c_src c_src_on c_src_off vdd 0 switch_driver
XD_src_dummy src_dummy src_dummy_on src_dummy_off vdd 0 switch_driver
XD_a_x a_x a_x_on a_x_off vdd 0 switch_driver
XD_b_x b_x b_x_on b_x_off vdd 0 switch_driver
XD_c_x c_x c_x_on c_x_off vdd 0 switch_driver
XD_x_park x_park x_park_on x_park_off vdd 0 switch_driver
XD_a_sum a_sum a_sum_on a_sum_off vdd 0 switch_driver
XD_b_sum b_sum b_sum_on b_sum_off vdd 0 switch_driver
XD_sum_out sum_out sum_out_on sum_out_off vdd 0 switch_driver
XD_a_park a_park a_park_on a_park_off vdd 0 switch_driver
XD_b_park b_park b_park_on b_park_off vdd 0 switch_driver
XD_c_park c_park c_park_on c_park_off vdd 0 switch_driver
XD_sum_park sum_park sum_park_on sum_park_off vdd 0 switch_driver
XD_cmp_in cmp_in cmp_in_on cmp_in_off vdd 0 switch_driver
XD_cmp_reset cmp_reset cmp_reset_on cmp_reset_off vdd 0 switch_driver
XD_ref_dump ref_dump ref_dump_on ref_dump_off vdd 0 switch_driver
XD_clamp_on clamp_on clamp_on_on clamp_on_off vdd 0 switch_driver

.param iref_pin_tt=0.600 sum_pin_tt=0.78
* input currents into C, 100 MOhm and 1 pF returned near the terminal voltage; output into a park load
I2 0 src2 2n
R2 src2 ret2 100meg
VRET2 ret2 0 {sum_pin_tt}
C2 src2 0 1p
VIN2 src2 into2 0
XSD2 src2 spare2 src_dummy_on src_dummy_off vdd 0 route_switch
XSPARE2 spare2 vbp vbpc vbnc vdd vdd 0 dummy_load
VOUT2 meter2 load2 0
XRECV2 load2 vbp vbpc vbnc vdd 0 park_load
XSLICE2 into2 meter2 vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux vdd sample_a_on sample_a_off sample_b_on sample_b_off sample_c_on sample_c_off c_src_on c_src_off a_x_on a_x_off b_x_on b_x_off c_x_on c_x_off x_park_on x_park_off a_sum_on a_sum_off b_sum_on b_sum_off sum_out_on sum_out_off a_park_on a_park_off b_park_on b_park_off c_park_on c_park_off sum_park_on sum_park_off cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off clamp_on_on clamp_on_off doubling_slice
I8 0 src8 8n
R8 src8 ret8 100meg
VRET8 ret8 0 {sum_pin_tt}
C8 src8 0 1p
VIN8 src8 into8 0
XSD8 src8 spare8 src_dummy_on src_dummy_off vdd 0 route_switch
XSPARE8 spare8 vbp vbpc vbnc vdd vdd 0 dummy_load
VOUT8 meter8 load8 0
XRECV8 load8 vbp vbpc vbnc vdd 0 park_load
XSLICE8 into8 meter8 vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux vdd sample_a_on sample_a_off sample_b_on sample_b_off sample_c_on sample_c_off c_src_on c_src_off a_x_on a_x_off b_x_on b_x_off c_x_on c_x_off x_park_on x_park_off a_sum_on a_sum_off b_sum_on b_sum_off sum_out_on sum_out_off a_park_on a_park_off b_park_on b_park_off c_park_on c_park_off sum_park_on sum_park_off cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off clamp_on_on clamp_on_off doubling_slice
I32 0 src32 32n
R32 src32 ret32 100meg
VRET32 ret32 0 {sum_pin_tt}
C32 src32 0 1p
VIN32 src32 into32 0
XSD32 src32 spare32 src_dummy_on src_dummy_off vdd 0 route_switch
XSPARE32 spare32 vbp vbpc vbnc vdd vdd 0 dummy_load
VOUT32 meter32 load32 0
XRECV32 load32 vbp vbpc vbnc vdd 0 park_load
XSLICE32 into32 meter32 vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux vdd sample_a_on sample_a_off sample_b_on sample_b_off sample_c_on sample_c_off c_src_on c_src_off a_x_on a_x_off b_x_on b_x_off c_x_on c_x_off x_park_on x_park_off a_sum_on a_sum_off b_sum_on b_sum_off sum_out_on sum_out_off a_park_on a_park_off b_park_on b_park_off c_park_on c_park_off sum_park_on sum_park_off cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off clamp_on_on clamp_on_off doubling_slice
I128 0 src128 128n
R128 src128 ret128 100meg
VRET128 ret128 0 {sum_pin_tt}
C128 src128 0 1p
VIN128 src128 into128 0
XSD128 src128 spare128 src_dummy_on src_dummy_off vdd 0 route_switch
XSPARE128 spare128 vbp vbpc vbnc vdd vdd 0 dummy_load
VOUT128 meter128 load128 0
XRECV128 load128 vbp vbpc vbnc vdd 0 park_load
XSLICE128 into128 meter128 vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux vdd sample_a_on sample_a_off sample_b_on sample_b_off sample_c_on sample_c_off c_src_on c_src_off a_x_on a_x_off b_x_on b_x_off c_x_on c_x_off x_park_on x_park_off a_sum_on a_sum_off b_sum_on b_sum_off sum_out_on sum_out_off a_park_on a_park_off b_park_on b_park_off c_park_on c_park_off sum_park_on sum_park_off cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off clamp_on_on clamp_on_off doubling_slice
I256 0 src256 256n
R256 src256 ret256 100meg
VRET256 ret256 0 {sum_pin_tt}
C256 src256 0 1p
VIN256 src256 into256 0
XSD256 src256 spare256 src_dummy_on src_dummy_off vdd 0 route_switch
XSPARE256 spare256 vbp vbpc vbnc vdd vdd 0 dummy_load
VOUT256 meter256 load256 0
XRECV256 load256 vbp vbpc vbnc vdd 0 park_load
XSLICE256 into256 meter256 vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux vdd sample_a_on sample_a_off sample_b_on sample_b_off sample_c_on sample_c_off c_src_on c_src_off a_x_on a_x_off b_x_on b_x_off c_x_on c_x_off x_park_on x_park_off a_sum_on a_sum_off b_sum_on b_sum_off sum_out_on sum_out_off a_park_on a_park_off b_park_on b_park_off c_park_on c_park_off sum_park_on sum_park_off cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off clamp_on_on clamp_on_off doubling_slice
I512 0 src512 512n
R512 src512 ret512 100meg
VRET512 ret512 0 {sum_pin_tt}
C512 src512 0 1p
VIN512 src512 into512 0
XSD512 src512 spare512 src_dummy_on src_dummy_off vdd 0 route_switch
XSPARE512 spare512 vbp vbpc vbnc vdd vdd 0 dummy_load
VOUT512 meter512 load512 0
XRECV512 load512 vbp vbpc vbnc vdd 0 park_load
XSLICE512 into512 meter512 vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux vdd sample_a_on sample_a_off sample_b_on sample_b_off sample_c_on sample_c_off c_src_on c_src_off a_x_on a_x_off b_x_on b_x_off c_x_on c_x_off x_park_on x_park_off a_sum_on a_sum_off b_sum_on b_sum_off sum_out_on sum_out_off a_park_on a_park_off b_park_on b_park_off c_park_on c_park_off sum_park_on sum_park_off cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off clamp_on_on clamp_on_off doubling_slice

* A 50 ns step limit moved the figures by at most 0.04 nA against 5 and 10 ns at tt, extracted
.tran 10n 63u 0 50n
.save i(VIN2) i(VOUT2) i(VIN8) i(VOUT8) i(VIN32) i(VOUT32) i(VIN128) i(VOUT128) i(VIN256) i(VOUT256) i(VIN512) i(VOUT512)

.control
run
let worst = 0
meas tran in2 avg i(VIN2) from=51.5u to=52.4u
meas tran out2 avg i(VOUT2) from=61.5u to=62.4u
let error2 = abs(out2 - 2*in2)*1e9
echo "error_2na = $&error2"
if error2 > worst
  let worst = error2
end
meas tran in8 avg i(VIN8) from=51.5u to=52.4u
meas tran out8 avg i(VOUT8) from=61.5u to=62.4u
let error8 = abs(out8 - 2*in8)*1e9
echo "error_8na = $&error8"
if error8 > worst
  let worst = error8
end
meas tran in32 avg i(VIN32) from=51.5u to=52.4u
meas tran out32 avg i(VOUT32) from=61.5u to=62.4u
let error32 = abs(out32 - 2*in32)*1e9
echo "error_32na = $&error32"
if error32 > worst
  let worst = error32
end
meas tran in128 avg i(VIN128) from=51.5u to=52.4u
meas tran out128 avg i(VOUT128) from=61.5u to=62.4u
let error128 = abs(out128 - 2*in128)*1e9
echo "error_128na = $&error128"
if error128 > worst
  let worst = error128
end
meas tran in256 avg i(VIN256) from=51.5u to=52.4u
meas tran out256 avg i(VOUT256) from=61.5u to=62.4u
let error256 = abs(out256 - 2*in256)*1e9
echo "error_256na = $&error256"
if error256 > worst
  let worst = error256
end
meas tran in512 avg i(VIN512) from=51.5u to=52.4u
meas tran out512 avg i(VOUT512) from=61.5u to=62.4u
let error512 = abs(out512 - 2*in512)*1e9
echo "error_512na = $&error512"
if error512 > worst
  let worst = error512
end
echo "doubling_error_na = $&worst"
.endc
.end
