wake: first good code after release from power-down
.include benches/converter_harness.inc
.include cells/nanoamp_core.spice
.include cells/nanoamp_analog.spice

.param iin_pin_tt=0.723 iref_pin_tt=0.600

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vdd})

* powered down until 40 us, released with a 10 ns edge
Vpd pd 0 pwl(0 {vdd} 40u {vdd} 40.01u 0)
IIN iin 0 341n

* A first code later than 200 us after release misses the row, so the run stops just past it
.tran 20n 242u 0 50n
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd)

.control
let t_start = 40u
let t_stop = 242u
let ideal_code = 170
.endc
.include benches/first_code.inc
.end
