* first code within 2 LSB of ideal_code after t_start, as wake_us; needs vh, t_start and ideal_code
let found = 0
let pulse = 1
while pulse < 4
  meas tran tvalid when v(valid)=$&vh rise=$&pulse
  if tvalid > t_start
    let tread = tvalid + 1u
    let code = 0
    let bit = 0
    while bit < 8
      meas tran level find v(code$&bit) at=$&tread
      if level > vh
        let code = code + 2^bit
      end
      let bit = bit + 1
    end
    echo "code_at_pulse_$&pulse = $&code"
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
