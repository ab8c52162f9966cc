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

* A first code later than 200 us after release misses the row, so the run ends just past it
.tran 20n 242u
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd)

.control
run
let vh = v(vdd)[length(v(vdd))-1]/2
let t_start = 40u
let ideal_code = 170

* first code within 2 LSB of the ideal code after t_start
let found = 0
let pulse = 1
while pulse < 4
  let tvalid = 0
  meas tran tvalid when v(valid)=$&vh rise=$&pulse
  if tvalid > t_start
    let tread = tvalid + 1u
    let code = 0
    let unread = 0
    let bit = 0
    while bit < 8
      let level = -100
      meas tran level find v(code$&bit) at=$&tread
      if level < -50
        let unread = 1
      end
      if level > vh
        let code = code + 2^bit
      end
      let bit = bit + 1
    end
    echo "code_at_pulse_$&pulse = $&code"
    if unread > 0
      let code = -100
    end
    if abs(code - ideal_code) <= 2
      if found = 0
        let found = 1
        let wake_us = (tvalid - t_start)*1e6
        echo "wake_us = $&wake_us"
      end
    end
  end
  let pulse = pulse + 1
end
echo "first_code_found = $&found"
.endc
.end
