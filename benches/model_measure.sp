run
let cells_ok = 1
let comparator_ok = 1
let reference_ok = 1
let vh = v(vdd)[0]/2
let missing = 1e30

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
let swing = vector(cycles)
let trip = vector(cycles)
let lower = vector(cycles)
let upper = vector(cycles)
let reference = vector(cycles)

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
  if into_a > 1e29 or into_b > 1e29 or into_reference > 1e29
    echo "check: cycle $&k: a P3 current was not measured"
    let comparator_ok = 0
  end
  let net[k] = into_a + into_b - into_reference

  * swing at the comparator's input since its reset opened in P3, read on the core's cmp_node
  * port because cmp_in follows bus_sum with a lag where the route switch conducts poorly
  let released = missing
  meas tran released when v(cmp_reset_on)=$&vh fall=1 td=$&t2
  if released > t3
    echo "check: cycle $&k: the comparator reset did not open in P3"
    let comparator_ok = 0
    let released = t2
  end
  * The reset's edges kick cmp_node by several millivolts for about 2 ns, so the zero is read
  * just before they start.
  let at = released - 5n
  let zeroed = missing
  meas tran zeroed find v(cmp_node) at=$&at
  let at = t3 - 10n
  let ending = missing
  meas tran ending find v(cmp_node) at=$&at
  if zeroed > 1e29 or ending > 1e29
    echo "check: cycle $&k: a bus voltage was not measured"
    let comparator_ok = 0
  end
  let swing[k] = ending - zeroed

  * where the comparator sits against the bus in a test
  * cmp kicks high as the reset opens and settles within about 50 ns at tt, so only the part
  * from 150 ns on is read. There, every sample with cmp high puts the trip below the bus swing
  * and every sample with it low puts the trip above, and a late turn gives the trip itself.
  let trip[k] = missing
  let lower[k] = -1
  let upper[k] = 1
  if test[k] <> 0
    let after = released + 150n
    let bus_swing = v(cmp_node) - zeroed
    let window = (time gt after) * (time lt t3)
    let high = window * (v(cmp) gt vh)
    let low = window * (v(cmp) lt vh)
    let lower[k] = vecmax(bus_swing - (1 - low))
    let upper[k] = vecmin(bus_swing + (1 - high))
    let turn = 0
    let n = 1
    while n < 4
      let crossing = missing
      meas tran crossing when v(cmp)=$&vh cross=$&n td=$&after
      if crossing < t3
        let turn = crossing
      end
      let n = n + 1
    end
    if turn > 0
      let level = missing
      meas tran level find v(cmp_node) at=$&turn
      let trip[k] = level - zeroed
    end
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

* decisions of the history cycles, which drive the bus hard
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

* comparator trip against its input's voltage at the reset's release
* Tests that turn late give it directly. Otherwise it lies between the highest swing seen with
* cmp low and the lowest seen with it high, and half that gap is kept as its uncertainty.
let trips = 0
let trip_sum = 0
let trip_low = 1
let trip_high = -1
let bound_low = -1
let bound_high = 1
let k = 0
while k < cycles
  if test[k] <> 0
    if trip[k] < 1e29
      let trips = trips + 1
      let trip_sum = trip_sum + trip[k]
      if trip[k] < trip_low
        let trip_low = trip[k]
      end
      if trip[k] > trip_high
        let trip_high = trip[k]
      end
    end
    if lower[k] > bound_low
      let bound_low = lower[k]
    end
    if upper[k] < bound_high
      let bound_high = upper[k]
    end
  end
  let k = k + 1
end
* The trip moves by up to a few hundred uV from one test to the next (0.4 mV at tt), which the
* uncertainty absorbs.
if bound_low > bound_high + 1m
  echo "check: cmp does not follow its input's swing after the reset kick"
  let comparator_ok = 0
end
if trips > 0
  let trip_bus = trip_sum/trips
  let trip_spread = (trip_high - trip_low)/2
  if (bound_low - bound_high)/2 > trip_spread
    let trip_spread = (bound_low - bound_high)/2
  end
else
  if bound_low <= -0.5 or bound_high >= 0.5
    echo "check: the comparator's trip on the bus was not bracketed"
    let comparator_ok = 0
  end
  let trip_bus = (bound_low + bound_high)/2
  let trip_spread = (bound_high - bound_low)/2
end
let trip_mv = trip_bus*1e3
let spread_mv = trip_spread*1e3
let low_mv = bound_low*1e3
let high_mv = bound_high*1e3
echo "comparator trip $&trip_mv mV +- $&spread_mv mV above its input at release, $&trips late turns, bounds $&low_mv to $&high_mv mV"

* input swing per nA of net current at the decision edge, fitted over the tests
let tests = 0
let net_sum = 0
let swing_sum = 0
let k = 0
while k < cycles
  if test[k] <> 0
    let tests = tests + 1
    let net_sum = net_sum + net[k]
    let swing_sum = swing_sum + swing[k]
  end
  let k = k + 1
end
let net_mean = net_sum/tests
let swing_mean = swing_sum/tests
let covariance = 0
let variance = 0
let k = 0
while k < cycles
  if test[k] <> 0
    let covariance = covariance + (net[k] - net_mean)*(swing[k] - swing_mean)
    let variance = variance + (net[k] - net_mean)^2
  end
  let k = k + 1
end
if variance < 1e-18
  echo "check: the tests' net currents do not spread"
  let comparator_ok = 0
  let variance = 1
end
let slope = covariance/variance
let slope_mv = slope*1e-6
echo "input swing $&slope_mv mV/nA at the decision edge"
if slope <= 0
  echo "check: the comparator's input does not rise with the net current"
  let comparator_ok = 0
  let slope = 1
end

* threshold after each pair of decisions
* The comparator's input moves in proportion to the net current into bus_sum by the decision
* edge, so each test's own swing, less the trip, gives how far its net current lies from the
* threshold. Thresholds are on the net current into bus_sum from A, B and the reference.
setcs thresholds = "$tabledir/model_comparator.csv"
echo "previous_decisions,threshold_na,uncertainty_na,test_net_na,test_swing_mv,decision" > $thresholds
let worst_threshold = 0
let found = 0
let k = 0
while k < cycles
  if test[k] <> 0
    let found = found + 1
    let threshold = (net[k] - (swing[k] - trip_bus)/slope)*1e9
    let uncertainty = trip_spread/slope*1e9
    let test_na = net[k]*1e9
    let test_mv = swing[k]*1e3
    let said = decision[k]
    let expected = 0
    if swing[k] > trip_bus
      let expected = 1
    end
    if said <> expected
      echo "check: cycle $&k: decision $&said disagrees with a swing of $&test_mv mV"
      let comparator_ok = 0
    end
    if abs(threshold) > worst_threshold
      let worst_threshold = abs(threshold)
    end
    if history[k] = 0
      echo "00,$&threshold,$&uncertainty,$&test_na,$&test_mv,$&said" >> $thresholds
    end
    if history[k] = 1
      echo "01,$&threshold,$&uncertainty,$&test_na,$&test_mv,$&said" >> $thresholds
    end
    if history[k] = 2
      echo "10,$&threshold,$&uncertainty,$&test_na,$&test_mv,$&said" >> $thresholds
    end
    if history[k] = 3
      echo "11,$&threshold,$&uncertainty,$&test_na,$&test_mv,$&said" >> $thresholds
    end
  end
  let k = k + 1
end
if found <> 4
  echo "check: expected one test for each pair of decisions, found $&found"
  let comparator_ok = 0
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
