convert: three conversions of 341, 3 and 509 nA on the whole converter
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
IIN iin 0 pwl(0 341n 116.25u 341n 116.35u 3n 206.25u 3n 206.35u 509n)

.tran 20n 345u
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cmp) v(sample_a) v(vdd)

.control
run
let vh = v(vdd)[0]/2
let vlow = 0.6*vh
let vhigh = 1.4*vh

* codes at the three valid pulses
let ideal = vector(3)
let ideal[0] = 170
let ideal[1] = 1
let ideal[2] = 254
let worst = 0
let missing = 0
let n = 0
while n < 3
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
  let error = abs(code - ideal[n])
  if error > worst
    let worst = error
  end
  echo "code_$&n = $&code"
  let n = n + 1
end
* a missing valid pulse or bit leaves the figure unprinted
if missing = 0
  echo "code_error_lsb = $&worst"
end

* cmp inside the bridge's unknown band at a decision edge
let tfirst = 0
meas tran tfirst when v(sample_a)=$&vh rise=1
let frame_start = 1.25u + 2.5u*floor((tfirst - 1.25u)/2.5u + 0.5)
let unknown = 0
let unread = 0
let f = 0
while f < 3
  let k = 0
  while k < 8
    let tedge = frame_start + 90u*f + (7 + 4*k)*2.5u - 2n
    let vcmp = -1
    meas tran vcmp find v(cmp) at=$&tedge
    if vcmp < 0
      let unread = 1
    end
    if vcmp > vlow
      if vcmp < vhigh
        let unknown = unknown + 1
      end
    end
    let k = k + 1
  end
  let f = f + 1
end
if tfirst > 0
  if unread = 0
    echo "cmp_unknown_edges = $&unknown"
  end
end
.endc
.end
