* codes of the five conversions against floor(I / 2 nA)
.control
run
let vh = v(vdd)[0]/2
let input = vector(5)
let input[0] = input0
let input[1] = input1
let input[2] = input2
let input[3] = input3
let input[4] = input4

let worst = 0
let missing = 0
let n = 0
while n < 5
  let edge = n + 1
  let tvalid = 0
  meas tran tvalid when v(valid)=$&vh rise=$&edge
  if tvalid = 0
    let missing = 1
  end
  let tread = tvalid + 1u
  let code = 0
  let bit = 0
  while bit < 8
    let level = -1
    meas tran level find v(code$&bit) at=$&tread
    if level < 0
      let missing = 1
    end
    if level > vh
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  let ideal = floor(input[n]/2)
  let error = code - ideal
  if abs(error) > worst
    let worst = abs(error)
  end
  let current = input[n]
  echo "input $&current nA code $&code ideal $&ideal error $&error"
  let n = n + 1
end
* a missing valid pulse or bit leaves the figure unprinted
if missing = 0
  echo "transfer_error_lsb = $&worst"
end
.endc
