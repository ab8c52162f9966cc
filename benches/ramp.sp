ramp: first good code after a 100 us supply ramp
.include benches/converter_harness.inc
.include cells/nanoamp_core.spice
.include cells/nanoamp_analog.spice

.param iin_pin_tt=0.723 iref_pin_tt=0.600

* supply ramps from 10 to 110 us, power-on reset held until the ramp ends
Vdd vdd 0 pwl(0 0 10u 0 110u {vdd})
Vclk clk 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
Vrst rst_n 0 pwl(0 0 110u 0 110.01u {vdd})
Vpd pd 0 0
IIN iin 0 341n

* A first code later than 200 us after the ramp misses the row, so the run ends just past it
.tran 20n 312u 0 50n
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd)

.control
let t_start = 110u
let t_stop = 312u
let ideal_code = 170
.endc
.include benches/first_code.inc
.end
