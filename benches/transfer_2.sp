transfer 2: five conversions whose residues reach either end of the range at some bit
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
IIN iin 0 pwl(0 383n 116.25u 383n
+ 116.35u 385n 206.25u 385n
+ 206.35u 447n 296.25u 447n
+ 296.35u 479n 386.25u 479n
+ 386.35u 495n)

.tran 20n 525u
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd)

* the five inputs in nA, in order
.csparam input0=383 input1=385 input2=447 input3=479 input4=495
.include benches/transfer_codes.inc
.end
