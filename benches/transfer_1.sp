transfer 1: five conversions whose residues reach either end of the range at some bit
.include benches/converter_harness.inc
.include cells/nanoamp_core.spice
.include cells/nanoamp_analog.spice

* pin voltages at tt, 1.8 V, 256 nA in
.param iin_pin_tt=0.723 iref_pin_tt=0.600

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vdd})
Vpd pd 0 0

* input steps land mid-frame, after both sampling phases
IIN iin 0 pwl(0 1n 116.25u 1n
+ 116.35u 3n 206.25u 3n
+ 206.35u 255n 296.25u 255n
+ 296.35u 257n 386.25u 257n
+ 386.35u 341n)

.tran 20n 525u
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd)

* the five inputs in nA, in order
.csparam input0=1 input1=3 input2=255 input3=257 input4=341
.include benches/transfer_codes.inc
.end
