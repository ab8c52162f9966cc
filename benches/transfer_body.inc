* five conversions, one input each from the deck's .param input0 to input4 in nA
* Input steps land mid-frame, after both sampling phases.
.include benches/converter_harness.inc
.include cells/nanoamp_core.spice
.include cells/nanoamp_analog.spice

* pin voltages at tt, 1.8 V, 256 nA in
.param iin_pin_tt=0.723 iref_pin_tt=0.600

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vdd})
Vpd pd 0 0
IIN iin 0 pwl(0 {input0*1n} 116.25u {input0*1n}
+ 116.35u {input1*1n} 206.25u {input1*1n}
+ 206.35u {input2*1n} 296.25u {input2*1n}
+ 296.35u {input3*1n} 386.25u {input3*1n}
+ 386.35u {input4*1n})

.tran 20n 525u
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd)

.csparam input0={input0} input1={input1} input2={input2} input3={input3} input4={input4}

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
    let level = -100
    meas tran level find v(code$&bit) at=$&tread
    if level < -50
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
