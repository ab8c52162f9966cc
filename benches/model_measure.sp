* model bench measures, after the run
let cells_ok = 1
let comparator_ok = 1
let reference_ok = 1
let missing = 1e30

* ngspice averages a window past the end of the data to 0 instead of failing, so a run cut short
* must be caught here
let ended = time[length(time) - 1]
if ended < p4_end[cycles - 1] - 1n
  let ended_us = ended*1e6
  echo "check: the run ended at $&ended_us us, before the end of its last cycle"
  let cells_ok = 0
  let comparator_ok = 0
  let reference_ok = 0
end

let a_sample = vector(cycles)
let a_held = vector(cycles)
let b_sample = vector(cycles)
let b_held = vector(cycles)
let c_sample = vector(cycles)
let c_to_a = vector(cycles)
let c_to_b = vector(cycles)
let clamp = vector(cycles)
let decision = vector(cycles)
let net = vector(cycles)
let reference = vector(cycles)

* nominal currents from the pins that the run applied
let nominal_a = vector(cycles)
let nominal_b = vector(cycles)
let nominal_net = vector(cycles)
let nominal_c = vector(cycles)
let held_c = 0
let k = 0
while k < cycles
  let nominal_a[k] = applied_a[k]
  let nominal_b[k] = applied_b[k]
  if residue[k] > 0
    let nominal_a[k] = held_c
    let nominal_b[k] = held_c
  end
  let nominal_net[k] = nominal_a[k] + nominal_b[k] - reference_nominal
  let held_c = nominal_a[k] + nominal_b[k] - reference_on[k]*reference_nominal
  let nominal_c[k] = held_c
  let k = k + 1
end

* every figure of every cycle
* Currents are averaged over the last 100 ns before the edge that ends their phase, when every
* switch of the phase has been still for 2.4 us.
let k = 0
while k < cycles
  let t1 = p1_end[k]
  let t2 = p2_end[k]
  let t3 = p3_end[k]
  let t4 = p4_end[k]

  let from = t1 - 110n
  let to = t1 - 10n
  let value = missing
  meas tran value avg i(vm_a) from=$&from to=$&to
  let a_sample[k] = value
  let from = t2 - 110n
  let to = t2 - 10n
  let value = missing
  meas tran value avg i(vm_b) from=$&from to=$&to
  let b_sample[k] = value
  let from = t4 - 110n
  let to = t4 - 10n
  let value = missing
  meas tran value avg i(vm_a) from=$&from to=$&to
  let a_held[k] = value
  let value = missing
  meas tran value avg i(vm_b) from=$&from to=$&to
  let b_held[k] = value
  let value = missing
  meas tran value avg i(vm_c) from=$&from to=$&to
  let c_sample[k] = value

  * reference while C samples with it on
  let value = 0
  if reference_on[k] > 0
    let from = t4 - 510n
    let value = missing
    meas tran value avg i(vm_ref) from=$&from to=$&to
  end
  let reference[k] = value

  * C into A and into B in the next bit
  let c_to_a[k] = 0
  let c_to_b[k] = 0
  if k < cycles - 1
    if residue[k + 1] > 0
      let from = p1_end[k + 1] - 110n
      let to = p1_end[k + 1] - 10n
      let value = missing
      meas tran value avg i(vm_c) from=$&from to=$&to
      let c_to_a[k] = value
      let from = p2_end[k + 1] - 110n
      let to = p2_end[k + 1] - 10n
      let value = missing
      meas tran value avg i(vm_c) from=$&from to=$&to
      let c_to_b[k] = value
    end
  end

  * compare: decision at the edge that ends P3, clamp and net bus current just before it
  let at = t3 - 2n
  let value = missing
  meas tran value find v(cmp) at=$&at
  let decision[k] = -1
  if value > 1e29
    let value = v(vdd)[0]/2
  end
  if value < 0.3*v(vdd)[0]
    let decision[k] = 0
  end
  if value > 0.7*v(vdd)[0]
    let decision[k] = 1
  end
  if decision[k] < 0
    echo "check: cycle $&k: cmp at $&value V is no decision"
    let comparator_ok = 0
  end
  let from = t3 - 110n
  let to = t3 - 10n
  let value = missing
  meas tran value avg i(vm_clamp) from=$&from to=$&to
  let clamp[k] = value
  let into_a = missing
  let into_b = missing
  let into_reference = missing
  meas tran into_a avg i(vm_a) from=$&from to=$&to
  meas tran into_b avg i(vm_b) from=$&from to=$&to
  meas tran into_reference avg i(vm_ref) from=$&from to=$&to
  let net[k] = missing
  if into_a > 1e29 or into_b > 1e29 or into_reference > 1e29 or t3 > ended
    echo "check: cycle $&k: a P3 current was not measured"
    let comparator_ok = 0
  else
    let net[k] = into_a + into_b - into_reference
  end
  let k = k + 1
end

* every measure must have run
let k = 0
while k < cycles
  let check = vector(8)
  let check[0] = a_sample[k]
  let check[1] = a_held[k]
  let check[2] = b_sample[k]
  let check[3] = b_held[k]
  let check[4] = c_sample[k]
  let check[5] = c_to_a[k]
  let check[6] = c_to_b[k]
  let check[7] = clamp[k]
  if vecmax(check) > 1e29
    echo "check: cycle $&k: a cell measure did not run"
    let cells_ok = 0
  end
  if reference[k] > 1e29
    echo "check: cycle $&k: the reference was not measured"
    let reference_ok = 0
  end
  let k = k + 1
end

* decisions of the cycles that drive the bus hard
let k = 0
while k < cycles
  if test[k] = 0
    let expected = 0
    if nominal_net[k] > 0
      let expected = 1
    end
    if decision[k] <> expected
      echo "check: cycle $&k: decided wrong on a net current of several hundred nA"
      let comparator_ok = 0
    end
  end
  let k = k + 1
end

* held errors, current out of each terminal
setcs cells = "$tabledir/model_cells.csv"
echo "cell,source,previous_p3,hold_us,nominal_na,sampled_na,held_na,error_na" > $cells
let worst_error = 0
let k = 0
while k < cycles
  let nominal = nominal_a[k]
  let sampled = a_sample[k]*1e9
  let held = a_held[k]*1e9
  let error = held - sampled
  let hold = (p4_end[k] - p1_end[k])*1e6
  if abs(error) > worst_error
    let worst_error = abs(error)
  end
  if residue[k] > 0
    echo "A,bus_x,,$&hold,$&nominal,$&sampled,$&held,$&error" >> $cells
  else
    echo "A,iin,,$&hold,$&nominal,$&sampled,$&held,$&error" >> $cells
  end
  let nominal = nominal_b[k]
  let sampled = b_sample[k]*1e9
  let held = b_held[k]*1e9
  let error = held - sampled
  let hold = (p4_end[k] - p2_end[k])*1e6
  if abs(error) > worst_error
    let worst_error = abs(error)
  end
  if residue[k] > 0
    echo "B,bus_x,,$&hold,$&nominal,$&sampled,$&held,$&error" >> $cells
  else
    echo "B,iin,,$&hold,$&nominal,$&sampled,$&held,$&error" >> $cells
  end
  if k < cycles - 1
    if residue[k + 1] > 0
      let nominal = -nominal_c[k]
      let sampled = c_sample[k]*1e9
      let into = clamp[k]*1e9
      set previous = "none"
      if into > 20
        set previous = "high_clamp"
      end
      if into < -20
        set previous = "low_clamp"
      end
      let held = c_to_a[k]*1e9
      let error = held - sampled
      let hold = (p1_end[k + 1] - p4_end[k])*1e6
      if abs(error) > worst_error
        let worst_error = abs(error)
      end
      echo "C,bus_sum,$previous,$&hold,$&nominal,$&sampled,$&held,$&error" >> $cells
      let held = c_to_b[k]*1e9
      let error = held - sampled
      let hold = (p2_end[k + 1] - p4_end[k])*1e6
      if abs(error) > worst_error
        let worst_error = abs(error)
      end
      echo "C,bus_sum,$previous,$&hold,$&nominal,$&sampled,$&held,$&error" >> $cells
    end
  end
  let k = k + 1
end

* the tests, as aimed and as they came out
let k = 0
while k < cycles
  if test[k] > 0
    let older = floor(history[k]/2)
    let newer = history[k] - 2*older
    let target = aim[k]
    let said = decision[k]
    let test_na = missing
    if net[k] < 1e29
      let test_na = floor(net[k]*1e12 + 0.5)/1000
    end
    echo "test cycle $&k after $&older$&newer: aim $&target nA, net $&test_na nA, decision $&said"
  end
  let k = k + 1
end

* threshold after each pair of decisions
* The two tests of a history must decide apart, the higher net deciding 1, and lie no more than
* 4 nA apart. The threshold is their midpoint, on the net current into bus_sum from A, B and the
* reference, and its uncertainty half their distance.
setcs thresholds = "$tabledir/model_comparator.csv"
echo "previous_decisions,threshold_na,uncertainty_na,first_net_na,first_decision,second_net_na,second_decision" > $thresholds
let worst_threshold = 0
let h = 0
while h < 4
  let older = floor(h/2)
  let newer = h - 2*older
  let found = 0
  let one = -1
  let two = -1
  let k = 0
  while k < cycles
    if test[k] > 0 and history[k] = h
      let found = found + 1
      if found = 1
        let one = k
      end
      if found = 2
        let two = k
      end
    end
    let k = k + 1
  end

  let pair_ok = 1
  if found <> 2
    echo "check: history $&older$&newer: $&found tests, expected 2"
    let pair_ok = 0
  else
    let one_na = net[one]*1e9
    let two_na = net[two]*1e9
    let one_said = decision[one]
    let two_said = decision[two]
    if net[one] > 1e29 or net[two] > 1e29
      echo "check: history $&older$&newer: a test's net current is missing"
      let pair_ok = 0
    else
      if one_said < 0 or two_said < 0
        echo "check: history $&older$&newer: a test made no decision"
        let pair_ok = 0
      else
        if one_said = two_said
          echo "check: history $&older$&newer: both tests decided $&one_said, at $&one_na and $&two_na nA"
          let pair_ok = 0
        else
          let high_said = one_said
          if two_na > one_na
            let high_said = two_said
          end
          if high_said = 0
            echo "check: history $&older$&newer: the higher net decided 0, at $&one_na nA ($&one_said) and $&two_na nA ($&two_said)"
            let pair_ok = 0
          end
        end
      end
      let distance = abs(one_na - two_na)
      if distance > 4
        echo "check: history $&older$&newer: tests $&distance nA apart, more than 4 nA"
        let pair_ok = 0
      end
    end
  end

  if pair_ok > 0
    let threshold = (one_na + two_na)/2
    let uncertainty = abs(one_na - two_na)/2
    if abs(threshold) > worst_threshold
      let worst_threshold = abs(threshold)
    end
    echo "$&older$&newer,$&threshold,$&uncertainty,$&one_na,$&one_said,$&two_na,$&two_said" >> $thresholds
    let shown = floor(threshold*1000 + 0.5)/1000
    let spread = floor(uncertainty*1000 + 0.5)/1000
    echo "threshold after $&older$&newer: $&shown nA +- $&spread nA"
  else
    let comparator_ok = 0
  end
  let h = h + 1
end

* reference, mean of every P4 with it on
let count = 0
let total = 0
let k = 0
while k < cycles
  if reference_on[k] > 0
    let count = count + 1
    let total = total + reference[k]
  end
  let k = k + 1
end
if count = 0
  echo "check: no P4 with the reference on"
  let reference_ok = 0
  let count = 1
end
let reference_na = total/count*1e9
echo "reference_na,$&reference_na" > $tabledir/model_reference.csv

* Each figure goes out once its own measures and checks have passed, so that a comparator
* failure still leaves the cells' and the reference's figures in the log. The bench fails
* unless all three do.
if cells_ok > 0
  echo "held_error_worst_na = $&worst_error"
end
if comparator_ok > 0
  echo "threshold_worst_na = $&worst_threshold"
end
if reference_ok > 0
  echo "reference_na = $&reference_na"
end
if cells_ok > 0 and comparator_ok > 0 and reference_ok > 0
  echo "model measures complete"
end
