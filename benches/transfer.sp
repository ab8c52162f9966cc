transfer: fifteen conversions whose residues reach either end of the range at some bit
.include benches/converter_harness.inc
.include cells/nanoamp_core.spice
.include cells/nanoamp_analog.spice

* pin voltages at tt, 1.8 V, 256 nA in
.param iin_pin_tt=0.723 iref_pin_tt=0.600

Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vdd})
Vpd pd 0 0

* input steps land mid-frame, after both sampling phases
IIN iin 0 pwl(0 1n 116.25u 1n 116.35u 3n 206.25u 3n 206.35u 255n 296.25u 255n 296.35u 257n
+ 386.25u 257n 386.35u 341n 476.25u 341n 476.35u 383n 566.25u 383n 566.35u 385n
+ 656.25u 385n 656.35u 447n 746.25u 447n 746.35u 479n 836.25u 479n 836.35u 495n
+ 926.25u 495n 926.35u 503n 1016.25u 503n 1016.35u 505n 1106.25u 505n 1106.35u 507n
+ 1196.25u 507n 1196.35u 509n 1286.25u 509n 1286.35u 511n)

.tran 20n 1425u
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd)

.control
run
let vh = v(vdd)[0]/2

* ideal codes, floor(I / 2 nA)
let input = vector(15)
let input[0] = 1
let input[1] = 3
let input[2] = 255
let input[3] = 257
let input[4] = 341
let input[5] = 383
let input[6] = 385
let input[7] = 447
let input[8] = 479
let input[9] = 495
let input[10] = 503
let input[11] = 505
let input[12] = 507
let input[13] = 509
let input[14] = 511

let worst = 0
let missing = 0
let n = 0
while n < 15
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
.end
