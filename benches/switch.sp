* route_switch on-resistance and off-current over the terminal window
.options num_threads=1

* terminal window
* The bottom edge is below the 0.63 V that the converter's terminals reached at tt once the
* residue left the range. The top edge leaves 0.45 V for a cell's J source and its cascode.
.param win_low=0.6
.param win_high={vdd-0.45}
.param win_step={(win_high-win_low)/11}
* drop across the on switch
.param drop=10m
.csparam win_low={win_low}
.csparam win_high={win_high}
.csparam win_step={win_step}
.csparam drop={drop}

Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0

* fully on, a swept and b a small drop below it
Vron_a ron_a 0 0.8
Vron_drop ron_b ron_a {-drop}
Xon ron_a ron_b on off vdd 0 route_switch

* fully off, a held and b anywhere in the window
Vleak_a leak_a 0 0.8
Vleak_b leak_b 0 0.8
Xoff leak_a leak_b off on vdd 0 route_switch

.control
let ron_start = win_low + drop
dc Vron_a $&ron_start $&win_high 5m
let ron = drop/abs(i(Vron_drop))
let ron_max = vecmax(ron)/1e3
let worst_index = 0
let index = 0
while index < length(ron)
  if ron[index] >= ron[worst_index]
    let worst_index = index
  end
  let index = index + 1
end
let ron_worst_v = v(ron_a)[worst_index]
let ron_last = v(ron_a)[length(ron) - 1]
if abs(ron_last - win_high) < 1m
  echo "ron_max_kohm = $&ron_max"
  echo "ron_worst_v = $&ron_worst_v"
else
  echo "on-resistance sweep stopped at $&ron_last V"
end

* the held end sits at every window point, each end of the window included
let leak_stop = win_high + win_step/2
dc Vleak_b $&win_low $&leak_stop $&win_step Vleak_a $&win_low $&leak_stop $&win_step
let off_leak = vecmax(abs(i(Vleak_a)))*1e12
let leak_last = length(v(leak_a)) - 1
let leak_a_last = v(leak_a)[leak_last]
let leak_b_last = v(leak_b)[leak_last]
if abs(leak_a_last - win_high) < 1m & abs(leak_b_last - win_high) < 1m & length(v(leak_a)) = 144
  echo "off_leak_pa = $&off_leak"
else
  echo "off-current sweep stopped at $&leak_a_last V and $&leak_b_last V"
end
.endc
.end
