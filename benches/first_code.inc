* First good code after t_start: wake and ramp set t_start, t_stop and ideal_code
* The run pauses at each valid edge and goes on only until a code within 2 LSB has been read, so
* it ends about a microsecond after that code rather than at the row's limit.
.control
let found = 0
let pulse = 0
stop when v(valid) > 0.8
run

while found = 0
  let t_edge = time[length(time)-1]
  if t_edge > t_stop - 1u
    break
  end

  * codes settle before valid rises, read 1 us after it
  let t_read = t_edge + 1u
  let t_pause = t_read + 0.2u
  delete all
  stop when time > $&t_pause
  resume
  if time[length(time)-1] < t_read
    break
  end

  if t_edge > t_start
    let pulse = pulse + 1
    let vsupply = -100
    meas tran vsupply find v(vdd) at=$&t_read
    let vh = vsupply/2
    let tvalid = 0
    meas tran tvalid when v(valid)=$&vh rise=last
    let code = 0
    let unread = 0
    let bit = 0
    while bit < 8
      let level = -100
      meas tran level find v(code$&bit) at=$&t_read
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
    if vsupply < 0
      let code = -100
    end
    if tvalid <= t_start
      let code = -100
    end
    if abs(code - ideal_code) <= 2
      let found = 1
      let wake_us = (tvalid - t_start)*1e6
      echo "wake_us = $&wake_us"
    end
  end

  * next valid edge
  if found = 0
    delete all
    stop when v(valid) < 0.4
    resume
    delete all
    stop when v(valid) > 0.8
    resume
  end
end
echo "first_code_found = $&found"
.endc
