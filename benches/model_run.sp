* model bench run: one transient, paused to set the pins of each history cycle

* run state, created before the run so that it stays in the const plot
let missing = 1e30
let applied_a = pin_a
let applied_b = pin_b
let aim = vector(cycles)*0
let steer_net = vector(cycles)*0 + missing
let steer_decision = vector(cycles)*0 - 1
let learned = vector(cycles)*0
let reference_p3 = missing
let reference_p4 = missing
let offset_sum = vector(2)*0
let offset_count = vector(2)*0
let miss_sum = 0
let miss_count = 0
let correction = vector(cycles)*0
let sum_needed = 0

* pin loss, sampled against applied current, fitted over every pin sample so far
let loss_n = 0
let loss_x = 0
let loss_y = 0
let loss_xx = 0
let loss_xy = 0
let loss_zero = 0
let loss_slope = 0
let taken_a = vector(cycles)*0
let taken_b = vector(cycles)*0
let taken = vector(cycles)*0

* pauses: 100 ns into P4 of the cycle before each history cycle, when both pins sit on their
* dummies and the test before has decided, and 100 ns after the history cycle's P1, when A has
* taken its pin and B's pin still sits on its dummy
let pause_kind = vector(2*cycles)*0
let pause_cycle = vector(2*cycles)*0
let pauses = 0
let k = 1
while k < cycles
  if steered[k] > 0
    let at = p3_end[k - 1] + 100n
    stop when time = $&at
    let pause_kind[pauses] = 1
    let pause_cycle[pauses] = k
    let pauses = pauses + 1
    let at = p1_end[k] + 100n
    stop when time = $&at
    let pause_kind[pauses] = 2
    let pause_cycle[pauses] = k
    let pauses = pauses + 1
  end
  let k = k + 1
end
run

let p = 0
while p < pauses
  let k = pause_cycle[p]

  * reference in the lead's P3 and P4
  if reference_p4 > 1e29
    let from = p3_end[0] - 110n
    let to = p3_end[0] - 10n
    let value = missing
    meas tran value avg i(vm_ref) from=$&from to=$&to
    let reference_p3 = value*1e9
    let from = p4_end[0] - 510n
    let to = p4_end[0] - 10n
    let value = missing
    meas tran value avg i(vm_ref) from=$&from to=$&to
    let reference_p4 = value*1e9
    if reference_p3 > 1e20 or reference_p4 > 1e20
      echo "check: no reference in the lead's P3 or P4 to aim the tests with, 512 nA taken"
      let reference_p3 = reference_nominal
      let reference_p4 = reference_nominal
    end
  end

  * pins that A and B have taken since the last pause
  let j = 0
  while j < k
    if residue[j] = 0 and taken[j] = 0 and p2_end[j] < p3_end[k - 1]
      let from = p1_end[j] - 110n
      let to = p1_end[j] - 10n
      let value = missing
      meas tran value avg i(vm_a) from=$&from to=$&to
      let taken_a[j] = value*1e9
      let from = p2_end[j] - 110n
      let to = p2_end[j] - 10n
      let value = missing
      meas tran value avg i(vm_b) from=$&from to=$&to
      let taken_b[j] = value*1e9
      let taken[j] = 1
      if taken_a[j] < 1e20 and taken_b[j] < 1e20
        let loss_n = loss_n + 2
        let loss_x = loss_x + applied_a[j] + applied_b[j]
        let loss_y = loss_y + applied_a[j] - taken_a[j] + applied_b[j] - taken_b[j]
        let loss_xx = loss_xx + applied_a[j]^2 + applied_b[j]^2
        let loss_xy = loss_xy + applied_a[j]*(applied_a[j] - taken_a[j]) + applied_b[j]*(applied_b[j] - taken_b[j])
      end
    end
    let j = j + 1
  end
  if loss_n > 0
    let spread = loss_n*loss_xx - loss_x^2
    let loss_slope = 0
    if spread > 1
      let loss_slope = (loss_n*loss_xy - loss_x*loss_y)/spread
    end
    let loss_zero = (loss_y - loss_slope*loss_x)/loss_n
  end

  * residue cycles decided since the last pause, each against the net its cells' samples predict
  * A test's net, and any residue cycle's that follows an input cycle, is 2(A + B - d Iref) - Iref
  * for the pins A and B that its input cycle took. What the prediction misses is kept apart for
  * each preset d, because C's copy and the reference in P4 only matter with d = 1.
  let j = 1
  while j < k
    if residue[j] > 0 and residue[j - 1] = 0 and learned[j] = 0 and p3_end[j] < p3_end[k - 1] + 1n
      let from = p3_end[j] - 110n
      let to = p3_end[j] - 10n
      let into_a = missing
      let into_b = missing
      let into_reference = missing
      meas tran into_a avg i(vm_a) from=$&from to=$&to
      meas tran into_b avg i(vm_b) from=$&from to=$&to
      meas tran into_reference avg i(vm_ref) from=$&from to=$&to
      let at = p3_end[j] - 2n
      let level = missing
      meas tran level find v(cmp) at=$&at
      let steer_decision[j] = 0
      if level > 0.5*v(vdd)[0] and level < 1e29
        let steer_decision[j] = 1
      end
      if into_a < 1e29 and into_b < 1e29 and into_reference < 1e29 and taken_b[j - 1] < 1e20
        let steer_net[j] = (into_a + into_b - into_reference)*1e9
        let d = reference_on[j - 1]
        let predicted = 2*(taken_a[j - 1] + taken_b[j - 1] - d*reference_p4) - reference_p3
        let offset_sum[d] = offset_sum[d] + steer_net[j] - predicted
        let offset_count[d] = offset_count[d] + 1
        if test[j] > 0
          let miss_sum = miss_sum + steer_net[j] - aim[j] + correction[j]
          let miss_count = miss_count + 1
        end
      end
      let learned[j] = 1
    end
    let j = j + 1
  end

  let t = k + 1
  let d = reference_on[k]
  let offset = 0
  if offset_count[0] + offset_count[1] > 0
    let offset = (offset_sum[0] + offset_sum[1])/(offset_count[0] + offset_count[1])
  end
  if offset_count[d] > 0
    let offset = offset_sum[d]/offset_count[d]
  end

  * Tests landed off their aims by much the same amount at a corner (about +0.5 nA at fs_hot),
  * which the offset, taken against the pins that A and B really took, does not see. The mean
  * of that part of the miss over the tests so far is added to it.
  let extra = 0
  if miss_count > 0
    let extra = miss_sum/miss_count
  end
  let offset = offset + extra

  if pause_kind[p] = 1
    * target of the test that follows
    * The four histories differ little, so every test so far brackets one shared threshold, and
    * each test aims half a nA to one side of that bracket's middle. A history's first test takes
    * the side that alternates from one history to the next, and its second test the side away
    * from the first's decision, 2.5 to 3.5 nA from the first's net, because one history's
    * threshold can lie a nA or more from the others' and a test can land 0.3 nA short.
    let below = -1e3
    let above = 1e3
    let j = 2
    while j < k
      if test[j] > 0 and steer_net[j] < 1e29
        if steer_decision[j] = 0 and steer_net[j] > below
          let below = steer_net[j]
        end
        if steer_decision[j] = 1 and steer_net[j] < above
          let above = steer_net[j]
        end
      end
      let j = j + 1
    end
    let shared = 0
    if below > -1e3 and above < 1e3
      let shared = (below + above)/2
    else
      if below > -1e3
        let shared = below + 0.5
      end
      if above < 1e3
        let shared = above - 0.5
      end
    end
    let target = shared - 0.5
    if history[t] = 1 or history[t] = 3
      let target = shared + 0.5
    end
    let f = first[t]
    if f >= 0
      if steer_net[f] < 1e29
        if steer_decision[f] = 1
          let target = shared - 0.5
          if target > steer_net[f] - 2.5
            let target = steer_net[f] - 2.5
          end
          if target < steer_net[f] - 3.5
            let target = steer_net[f] - 3.5
          end
        else
          let target = shared + 0.5
          if target < steer_net[f] + 2.5
            let target = steer_net[f] + 2.5
          end
          if target > steer_net[f] + 3.5
            let target = steer_net[f] + 3.5
          end
        end
      end
    end
    let aim[t] = target
    let correction[t] = extra

    * pins that the cells take as the sum the test needs, the shift split evenly
    let sum_needed = (target - offset + reference_p3)/2 + d*reference_p4
    let sum = (sum_needed + 2*loss_zero)/(1 - loss_slope)
    let shift = (sum - pin_a[k] - pin_b[k])/2
    let next_a = pin_a[k] + shift
    let next_b = pin_b[k] + shift
  else
    * B makes up what A took against its prediction
    let from = p1_end[k] - 110n
    let to = p1_end[k] - 10n
    let value = missing
    meas tran value avg i(vm_a) from=$&from to=$&to
    let next_a = applied_a[k]
    let next_b = applied_b[k]
    if value < 1e29
      let next_b = (sum_needed - value*1e9 + loss_zero)/(1 - loss_slope)
    end
  end

  * Values are rounded to 10 pA, which the 6 digits of $& then carry exactly.
  let value = floor(next_a*100 + 0.5)/100*1e-9
  alter iin_a dc = $&value
  let value = floor(next_b*100 + 0.5)/100*1e-9
  alter iin_b dc = $&value
  let value = @iin_a[dc]
  let applied_a[k] = value*1e9
  let value = @iin_b[dc]
  let applied_b[k] = value*1e9
  let a = applied_a[k]
  let b = applied_b[k]
  let target = aim[t]
  echo "cycle $&k pins A $&a nA, B $&b nA for test cycle $&t aiming at $&target nA, offset $&offset nA"
  resume
  let p = p + 1
end
