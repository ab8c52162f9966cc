* threshold search: one transient a step, all four histories at once

* bisection state, created before the first run so that it stays in the const plot
let histories = 4
let missing = 1e30
let inject_na = vector(histories)*0
let reach = vector(histories)*0 + first_reach
let have_low = vector(histories)*0
let low_inject = vector(histories)*0
let low_net = vector(histories)*0
let low_level = vector(histories)*0
let have_high = vector(histories)*0
let high_inject = vector(histories)*0
let high_net = vector(histories)*0
let high_level = vector(histories)*0
let finished = vector(histories)*0
let broken = vector(histories)*0
let runs = vector(histories)*0
let searching = histories
let step = 0

* The source returns to bus_sum's parked voltage at the operating point, set before the first
* run because its 100 MOhm also feeds the bus while C samples, which every run must see alike.
op
let return_voltage = v(bus_sum)
echo "bus_sum parked at $&return_voltage V"
alterparam return_voltage = $&return_voltage
reset

while step < steps_limit and searching > 0
  tran 50n $&stop_time
  let vh = v(vdd)[0]/2
  let weak_low = 0.3*v(vdd)[0]
  let weak_high = 0.7*v(vdd)[0]

  let h = 0
  while h < histories
    let d1 = floor(h/2)
    let d2 = h - 2*d1
    let k = test_cycle[h]
    let active = 1
    if finished[h] > 0 or broken[h] > 0
      let active = 0
    end

    * the two hard decisions must come out as preset
    let j = k - 2
    while j < k and active > 0
      let at = p3_end[j] - 2n
      let level = missing
      meas tran level find v(cmp) at=$&at
      let wrong = 0
      if level > 1e29
        let wrong = 1
      end
      if expected[j] > 0 and level < weak_high
        let wrong = 1
      end
      if expected[j] = 0 and level > weak_low
        let wrong = 1
      end
      if wrong > 0
        echo "check: step $&step, history {$&d1}{$&d2}: cycle $&j left cmp at $&level V against a preset decision"
        let broken[h] = 1
        let active = 0
      end
      let j = j + 1
    end

    * test: decision at the edge that ends P3, net current just before it
    if active > 0
      let at = p3_end[k] - 2n
      let level = missing
      meas tran level find v(cmp) at=$&at
      let from = p3_end[k] - 110n
      let to = p3_end[k] - 10n
      let into_a = missing
      let into_b = missing
      let into_reference = missing
      let injected = missing
      meas tran into_a avg i(vm_a) from=$&from to=$&to
      meas tran into_b avg i(vm_b) from=$&from to=$&to
      meas tran into_reference avg i(vm_ref) from=$&from to=$&to
      meas tran injected avg i(vm_inject) from=$&from to=$&to
      if level > 1e29 or into_a > 1e29 or into_b > 1e29 or into_reference > 1e29 or injected > 1e29
        echo "check: step $&step, history {$&d1}{$&d2}: a test measure did not run"
        let broken[h] = 1
        let active = 0
      end
    end

    if active > 0
      let net_na = (into_a + into_b - into_reference + injected)*1e9
      let injected_na = injected*1e9
      let set_na = inject_na[h]
      let decided = 0
      if level > vh
        let decided = 1
      end
      set note = ""
      if level > weak_low and level < weak_high
        set note = ", cmp not settled"
      end
      echo "step $&step, history {$&d1}{$&d2}: source $&set_na nA, injected $&injected_na nA, net $&net_na nA, cmp $&level V, decision $&decided$note"
      let runs[h] = step + 1

      * keep the innermost point of each decision
      if decided > 0
        if have_high[h] = 0 or set_na < high_inject[h]
          let have_high[h] = 1
          let high_inject[h] = set_na
          let high_net[h] = net_na
          let high_level[h] = level
        end
      else
        if have_low[h] = 0 or set_na > low_inject[h]
          let have_low[h] = 1
          let low_inject[h] = set_na
          let low_net[h] = net_na
          let low_level[h] = level
        end
      end

      * next source current: widen until the decision turns, then halve
      if have_low[h] > 0 and have_high[h] > 0
        let width = high_net[h] - low_net[h]
        if high_inject[h] < low_inject[h] or width < 0
          echo "check: step $&step, history {$&d1}{$&d2}: the decisions do not follow the net current"
          let broken[h] = 1
        else
          if width <= width_limit
            let finished[h] = 1
          else
            let inject_na[h] = (low_inject[h] + high_inject[h])/2
          end
        end
      else
        if have_low[h] > 0
          let inject_na[h] = low_inject[h] + reach[h]
        else
          let inject_na[h] = high_inject[h] - reach[h]
        end
        let reach[h] = 2*reach[h]
      end
    end
    let h = h + 1
  end

  let searching = 0
  let h = 0
  while h < histories
    if finished[h] = 0 and broken[h] = 0
      let searching = searching + 1
    end
    let h = h + 1
  end
  if searching > 0
    let value = inject_na[0]
    alterparam inject_00 = $&value
    let value = inject_na[1]
    alterparam inject_01 = $&value
    let value = inject_na[2]
    alterparam inject_10 = $&value
    let value = inject_na[3]
    alterparam inject_11 = $&value
    reset
  end
  let step = step + 1
end

* thresholds as the midpoint of each bracket
setcs thresholds = "$tabledir/thresholds.csv"
echo "history,threshold_na,low_net_na,low_cmp_v,high_net_na,high_cmp_v,runs" > $thresholds
let complete = 1
let h = 0
while h < histories
  let d1 = floor(h/2)
  let d2 = h - 2*d1
  let count = runs[h]
  if finished[h] > 0
    let threshold = (low_net[h] + high_net[h])/2
    let low = low_net[h]
    let high = high_net[h]
    let low_cmp = low_level[h]
    let high_cmp = high_level[h]
    echo "threshold_{$&d1}{$&d2}_na = $&threshold"
    echo "history {$&d1}{$&d2}: 0 at $&low nA, 1 at $&high nA, $&count runs"
    echo "{$&d1}{$&d2},$&threshold,$&low,$&low_cmp,$&high,$&high_cmp,$&count" >> $thresholds
  else
    let complete = 0
    echo "history {$&d1}{$&d2}: no bracket within $&width_limit nA after $&count runs"
  end
  let h = h + 1
end
if complete > 0
  echo "threshold search complete"
end
