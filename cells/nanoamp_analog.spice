* nanoamp_analog: cells, routing, reference, bias and switch drivers of the converter
.subckt nanoamp_analog iin iref cmp
+ sample_a sample_b sample_c a_in b_in dummy_in a_x b_x c_x x_park a_sum b_sum c_sum a_park b_park c_park sum_park cmp_in cmp_reset ref_on ref_dump clamp_on bias_down
+ vdd vss

* sampling controls
XD_sample_a sample_a sample_a_on sample_a_off vdd vss sample_driver
XD_sample_b sample_b sample_b_on sample_b_off vdd vss sample_driver
XD_sample_c sample_c sample_c_on sample_c_off vdd vss sample_driver

* routing controls, delayed behind the sampling edges
XD_a_in a_in a_in_on a_in_off vdd vss switch_driver
XD_b_in b_in b_in_on b_in_off vdd vss switch_driver
XD_dummy_in dummy_in dummy_in_on dummy_in_off vdd vss switch_driver
XD_a_x a_x a_x_on a_x_off vdd vss switch_driver
XD_b_x b_x b_x_on b_x_off vdd vss switch_driver
XD_c_x c_x c_x_on c_x_off vdd vss switch_driver
XD_x_park x_park x_park_on x_park_off vdd vss switch_driver
XD_a_sum a_sum a_sum_on a_sum_off vdd vss switch_driver
XD_b_sum b_sum b_sum_on b_sum_off vdd vss switch_driver
XD_c_sum c_sum c_sum_on c_sum_off vdd vss switch_driver
XD_a_park a_park a_park_on a_park_off vdd vss switch_driver
XD_b_park b_park b_park_on b_park_off vdd vss switch_driver
XD_c_park c_park c_park_on c_park_off vdd vss switch_driver
XD_sum_park sum_park sum_park_on sum_park_off vdd vss switch_driver
XD_cmp_in cmp_in cmp_in_on cmp_in_off vdd vss switch_driver
XD_cmp_reset cmp_reset cmp_reset_on cmp_reset_off vdd vss reset_driver
XD_ref_on ref_on ref_on_on ref_on_off vdd vss switch_driver
XD_ref_dump ref_dump ref_dump_on ref_dump_off vdd vss switch_driver
XD_clamp_on clamp_on clamp_on_on clamp_on_off vdd vss switch_driver
XD_bias_down bias_down pd pdb vdd vss switch_driver

* core
XCORE term_a term_b term_c sample_a_on sample_a_off sample_b_on sample_b_off sample_c_on sample_c_off
+ cmp_node cmp_reset_on cmp_reset_off cmp vbp vbpc vbp_aux vbn_cmp vbp_cmp vdd vss nanoamp_core

* routing switches
XS_a_in term_a iin a_in_on a_in_off vdd vss route_switch
XS_b_in term_b iin b_in_on b_in_off vdd vss route_switch
XS_dummy_in dummy_term iin dummy_in_on dummy_in_off vdd vss route_switch
XS_a_x term_a bus_x a_x_on a_x_off vdd vss route_switch
XS_b_x term_b bus_x b_x_on b_x_off vdd vss route_switch
XS_c_x term_c bus_x c_x_on c_x_off vdd vss route_switch
XS_x_park bus_x park x_park_on x_park_off vdd vss route_switch
XS_a_sum term_a bus_sum a_sum_on a_sum_off vdd vss route_switch
XS_b_sum term_b bus_sum b_sum_on b_sum_off vdd vss route_switch
XS_c_sum term_c bus_sum c_sum_on c_sum_off vdd vss route_switch
XS_a_park term_a park a_park_on a_park_off vdd vss route_switch
XS_b_park term_b park b_park_on b_park_off vdd vss route_switch
XS_c_park term_c park c_park_on c_park_off vdd vss route_switch
XS_sum_park bus_sum park sum_park_on sum_park_off vdd vss route_switch
XS_cmp_in bus_sum cmp_node cmp_in_on cmp_in_off vdd vss route_switch
* The clamp rests on the park node while C samples, so neither its current nor its recovery
* reaches C's sample. It returns in P1, when bus_sum is parked too, so it comes back at rest.
XS_clamp_sum clamp_node bus_sum clamp_on_on clamp_on_off vdd vss route_switch
XS_clamp_park clamp_node park clamp_on_off clamp_on_on vdd vss route_switch

* loads
XDUMMY dummy_term vbp vbpc vbnc pdb vdd vss dummy_load
XPARK park vbp vbpc vbnc vdd vss park_load
* The clamp stays enabled. Switching it moved the channel charge of its sense devices, which sit
* on bus_sum, and leaked about 1.7 nA into every sample that C took in P4.
XCLAMP clamp_node vdd vss vbp_aux vdd vss bus_clamp

* reference and bias
XREF iref vnref vncas bus_sum ref_on_on ref_on_off ref_dump_on ref_dump_off vdd vss ref_sink
XBIAS vnref vbp vbpc vbnc vncas vbn_cmp vbp_cmp vbp_aux pd pdb vdd vss bias_gen

* wire load estimates, not devices
CW_bus_sum bus_sum vss 100f
CW_bus_x bus_x vss 100f
CW_park park vss 50f
CW_iin iin vss 50f

.ends nanoamp_analog
