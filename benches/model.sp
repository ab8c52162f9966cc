* model bench circuit: the core, its converter routing and loads, reference and bias

.options num_threads=1

Vdd vdd 0 {vdd}

* master current and bias
IREF 0 iref 512n
RREF iref iref_return 100meg
VREF_RETURN iref_return 0 0.600
CREF iref 0 1p
XREF iref vnref vncas ref_out ref_on_on ref_on_off ref_on_off ref_on_on vdd 0 ref_sink
XBIAS vnref vbp vbpc vbnc vncas vbn_cmp vbp_cmp vbp_aux 0 vdd vdd 0 bias_gen

* sampling drivers
XD_sample_a sample_a sample_a_on sample_a_off vdd 0 sample_driver
XD_sample_b sample_b sample_b_on sample_b_off vdd 0 sample_driver
XD_sample_c sample_c sample_c_on sample_c_off vdd 0 sample_driver

* routing drivers
* Controls that the sequencer always sets as exact complements share one driver: the sums and
* sum_park, the clamp and c_sum, c_x and x_park, and the reference's two steering switches.
XD_a_in a_in a_in_on a_in_off vdd 0 switch_driver
XD_b_in b_in b_in_on b_in_off vdd 0 switch_driver
XD_a_x a_x a_x_on a_x_off vdd 0 switch_driver
XD_b_x b_x b_x_on b_x_off vdd 0 switch_driver
XD_c_x c_x c_x_on c_x_off vdd 0 switch_driver
XD_sum sum sum_on sum_off vdd 0 switch_driver
XD_a_park a_park a_park_on a_park_off vdd 0 switch_driver
XD_b_park b_park b_park_on b_park_off vdd 0 switch_driver
XD_c_park c_park c_park_on c_park_off vdd 0 switch_driver
XD_cmp_in cmp_in cmp_in_on cmp_in_off vdd 0 switch_driver
XD_cmp_reset cmp_reset cmp_reset_on cmp_reset_off vdd 0 reset_driver
XD_ref_on ref_on ref_on_on ref_on_off vdd 0 switch_driver
XD_clamp_on clamp_on clamp_on_on clamp_on_off vdd 0 switch_driver

* core, probed only at its ports
XCORE term_a term_b term_c sample_a_on sample_a_off sample_b_on sample_b_off sample_c_on sample_c_off
+ cmp_node cmp_reset_on cmp_reset_off cmp vbp vbpc vbp_aux vbn_cmp vbp_cmp vdd 0 nanoamp_core

* terminal meters, current out of each cell
VM_A term_a node_a 0
VM_B term_b node_b 0
VM_C term_c node_c 0

* routing
XS_a_in node_a iin_a a_in_on a_in_off vdd 0 route_switch
XS_b_in node_b iin_b b_in_on b_in_off vdd 0 route_switch
XS_a_x node_a bus_x a_x_on a_x_off vdd 0 route_switch
XS_b_x node_b bus_x b_x_on b_x_off vdd 0 route_switch
XS_c_x node_c bus_x c_x_on c_x_off vdd 0 route_switch
XS_x_park bus_x park c_x_off c_x_on vdd 0 route_switch
XS_a_sum node_a bus_sum sum_on sum_off vdd 0 route_switch
XS_b_sum node_b bus_sum sum_on sum_off vdd 0 route_switch
XS_c_sum node_c bus_sum clamp_on_off clamp_on_on vdd 0 route_switch
XS_a_park node_a park a_park_on a_park_off vdd 0 route_switch
XS_b_park node_b park b_park_on b_park_off vdd 0 route_switch
XS_c_park node_c park c_park_on c_park_off vdd 0 route_switch
XS_sum_park bus_sum park sum_off sum_on vdd 0 route_switch
XS_cmp_in bus_sum cmp_node cmp_in_on cmp_in_off vdd 0 route_switch
XS_clamp_sum clamp_node bus_sum clamp_on_on clamp_on_off vdd 0 route_switch
XS_clamp_park clamp_node park clamp_on_off clamp_on_on vdd 0 route_switch

* reference and clamp meters, current drawn from bus_sum
VM_REF bus_sum ref_out 0
VM_CLAMP clamp_node clamp_in 0

* bench inputs
* A and B take their bench currents from pins of their own, each parked on its own dummy load
* while its cell does not sample it. In the converter A and B sample the same current in a bit,
* and a shared pin here would have to jump at the start of B's phase.
XS_dummy_a dummy_a iin_a a_in_off a_in_on vdd 0 route_switch
XS_dummy_b dummy_b iin_b b_in_off b_in_on vdd 0 route_switch
XDUMMY_A dummy_a vbp vbpc vbnc vdd vdd 0 dummy_load
XDUMMY_B dummy_b vbp vbpc vbnc vdd vdd 0 dummy_load
VIN_RETURN iin_return 0 0.723
RIN_A iin_a iin_return 100meg
CIN_A iin_a 0 5p
RIN_B iin_b iin_return 100meg
CIN_B iin_b 0 5p

* loads
XPARK park vbp vbpc vbnc vdd 0 park_load
XCLAMP clamp_in vdd 0 vbp_aux vdd 0 bus_clamp

* sequencer input gate on cmp
XCMP_LOAD_P cmp_seen cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCMP_LOAD_N cmp_seen cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* wire load estimates
CW_bus_sum bus_sum 0 100f
CW_bus_x bus_x 0 100f
CW_park park 0 50f
CW_iin_a iin_a 0 50f
CW_iin_b iin_b 0 50f
