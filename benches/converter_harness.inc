* Converter harness: sequencer in d_cosim, its bridges, the macro and its pin sources
* Each bench that includes it supplies vdd, clk, rst_n, pd and the iin source.

* bridges, edges set on purpose
.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model sequencer d_cosim simulation="$ROOT/build/cosim/nanoamp_cosim.so"

ABRIDGE_IN [cmp pd rst_n clk] [d_cmp d_pd d_rst_n d_clk] to_digital
ASEQ [d_cmp d_pd d_rst_n d_clk] [d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_bias_down d_clamp_on d_ref_dump d_ref_on d_cmp_reset d_cmp_in d_sum_park d_c_park d_b_park d_a_park d_c_sum d_b_sum d_a_sum d_x_park d_c_x d_b_x d_a_x d_dummy_in d_b_in d_a_in d_sample_c d_sample_b d_sample_a] sequencer
ABRIDGE_OUT [d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_bias_down d_clamp_on d_ref_dump d_ref_on d_cmp_reset d_cmp_in d_sum_park d_c_park d_b_park d_a_park d_c_sum d_b_sum d_a_sum d_x_park d_c_x d_b_x d_a_x d_dummy_in d_b_in d_a_in d_sample_c d_sample_b d_sample_a]
+ [valid code7 code6 code5 code4 code3 code2 code1 code0 seq_bias_down seq_clamp_on seq_ref_dump seq_ref_on seq_cmp_reset seq_cmp_in seq_sum_park seq_c_park seq_b_park seq_a_park seq_c_sum seq_b_sum seq_a_sum seq_x_park seq_c_x seq_b_x seq_a_x seq_dummy_in seq_b_in seq_a_in seq_sample_c seq_sample_b seq_sample_a] to_analog

* sequencer output cells on the macro's supply, one buf_2 on each control
* The bridge's 2 ns ramps stand in for the sequencer's flops, and the buffers give the controls the
* edges and drive of placed standard cells.
XOUT_bias_down seq_bias_down 0 0 vdd vdd bias_down sky130_fd_sc_hd__buf_2
XOUT_clamp_on seq_clamp_on 0 0 vdd vdd clamp_on sky130_fd_sc_hd__buf_2
XOUT_ref_dump seq_ref_dump 0 0 vdd vdd ref_dump sky130_fd_sc_hd__buf_2
XOUT_ref_on seq_ref_on 0 0 vdd vdd ref_on sky130_fd_sc_hd__buf_2
XOUT_cmp_reset seq_cmp_reset 0 0 vdd vdd cmp_reset sky130_fd_sc_hd__buf_2
XOUT_cmp_in seq_cmp_in 0 0 vdd vdd cmp_in sky130_fd_sc_hd__buf_2
XOUT_sum_park seq_sum_park 0 0 vdd vdd sum_park sky130_fd_sc_hd__buf_2
XOUT_c_park seq_c_park 0 0 vdd vdd c_park sky130_fd_sc_hd__buf_2
XOUT_b_park seq_b_park 0 0 vdd vdd b_park sky130_fd_sc_hd__buf_2
XOUT_a_park seq_a_park 0 0 vdd vdd a_park sky130_fd_sc_hd__buf_2
XOUT_c_sum seq_c_sum 0 0 vdd vdd c_sum sky130_fd_sc_hd__buf_2
XOUT_b_sum seq_b_sum 0 0 vdd vdd b_sum sky130_fd_sc_hd__buf_2
XOUT_a_sum seq_a_sum 0 0 vdd vdd a_sum sky130_fd_sc_hd__buf_2
XOUT_x_park seq_x_park 0 0 vdd vdd x_park sky130_fd_sc_hd__buf_2
XOUT_c_x seq_c_x 0 0 vdd vdd c_x sky130_fd_sc_hd__buf_2
XOUT_b_x seq_b_x 0 0 vdd vdd b_x sky130_fd_sc_hd__buf_2
XOUT_a_x seq_a_x 0 0 vdd vdd a_x sky130_fd_sc_hd__buf_2
XOUT_dummy_in seq_dummy_in 0 0 vdd vdd dummy_in sky130_fd_sc_hd__buf_2
XOUT_b_in seq_b_in 0 0 vdd vdd b_in sky130_fd_sc_hd__buf_2
XOUT_a_in seq_a_in 0 0 vdd vdd a_in sky130_fd_sc_hd__buf_2
XOUT_sample_c seq_sample_c 0 0 vdd vdd sample_c sky130_fd_sc_hd__buf_2
XOUT_sample_b seq_sample_b 0 0 vdd vdd sample_b sky130_fd_sc_hd__buf_2
XOUT_sample_a seq_sample_a 0 0 vdd vdd sample_a sky130_fd_sc_hd__buf_2

* macro
XDUT iin iref cmp sample_a sample_b sample_c a_in b_in dummy_in a_x b_x c_x x_park a_sum b_sum c_sum a_park b_park c_park sum_park cmp_in cmp_reset ref_on ref_dump clamp_on bias_down vdd 0 nanoamp_analog

* sequencer input gate on cmp
XCMP_LOAD_P cmp_seen cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCMP_LOAD_N cmp_seen cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* master current, 512 nA into the pin, 100 MOhm and 1 pF returned to the pin's tt voltage
IREF 0 iref 512n
RREF iref iref_return 100meg
VREF_RETURN iref_return 0 {iref_pin_tt}
CREF iref 0 1p
* the upstream mirror cannot drive the pin above its own supply
XREF_COMPLIANCE vdd vdd iref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pin, 100 MOhm and 5 pF returned to the pin's tt voltage at 256 nA
RIN iin iin_return 100meg
VIN_RETURN iin_return 0 {iin_pin_tt}
CIN iin 0 5p
* the potentiostat's mirror cannot pull the pin below ground
XIN_COMPLIANCE 0 0 iin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
