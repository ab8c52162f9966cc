* nanoamp_core: the three switched-current cells and the comparator, the drawn core
.subckt nanoamp_core term_a term_b term_c sample_a sample_a_n sample_b sample_b_n sample_c sample_c_n
+ cmp_node cmp_reset cmp_reset_n cmp vbp vbpc vbp_aux vbn_cmp vbp_cmp vdd vss

* three identical cells
XA term_a sample_a sample_a_n vbp vbpc vbp_aux vdd vss si_cell
XB term_b sample_b sample_b_n vbp vbpc vbp_aux vdd vss si_cell
XC term_c sample_c sample_c_n vbp vbpc vbp_aux vdd vss si_cell

* decision
XCMP cmp_node cmp_reset cmp_reset_n cmp vbn_cmp vbp_cmp vdd vss comparator

.ends nanoamp_core
