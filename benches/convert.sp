convert: four conversions of 509, 341, 3 and 509 nA on the whole converter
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
* 509 nA comes first after reset, while the bias is still settling, and again in the last frame.
IIN iin 0 pwl(0 509n 116.25u 509n 116.35u 341n 206.25u 341n 206.35u 3n 296.25u 3n 296.35u 509n)

.tran 20n 435u 0 50n
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(cmp) v(vdd)

* device currents on bus_sum, read from each switch's drain current and the sign of its vds
.save v(xdut.term_a) v(xdut.term_b) v(xdut.term_c)
.save @m.xdut.xs_a_sum.xmn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xs_a_sum.xmn.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xdut.xs_a_sum.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xs_a_sum.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]
.save @m.xdut.xs_b_sum.xmn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xs_b_sum.xmn.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xdut.xs_b_sum.xmp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xs_b_sum.xmp.msky130_fd_pr__pfet_01v8_lvt[vds]
.save @m.xdut.xs_clamp_sum.xmn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xs_clamp_sum.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xref.xon.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xref.xon.msky130_fd_pr__nfet_01v8_lvt[vds]

.control
run
let vh = v(vdd)[0]/2
let vlow = 0.6*vh
let vhigh = 1.4*vh

* inputs of the four frames
let pin = vector(4)
let pin[0] = 509n
let pin[1] = 341n
let pin[2] = 3n
let pin[3] = 509n

* codes at the four valid pulses
let ideal = vector(4)
let ideal[0] = 254
let ideal[1] = 170
let ideal[2] = 1
let ideal[3] = 254
let worst = 0
let missing = 0
let n = 0
while n < 4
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
  let error = abs(code - ideal[n])
  if error > worst
    let worst = error
  end
  if missing = 0
    let input_na = pin[n]*1e9
    let expected = ideal[n]
    set bits = ""
    let bit = 7
    while bit >= 0
      let digit = floor(code/2^bit) - 2*floor(code/2^(bit + 1))
      set bits = "$bits$&digit"
      let bit = bit - 1
    end
    echo "input $&input_na nA code $bits ($&code) ideal $&expected"
  end
  let n = n + 1
end
* a missing valid pulse or bit leaves the figure unprinted
if missing = 0
  echo "code_error_lsb = $&worst"
end

* frames
* The first frame ends at the clock edge that raises valid. Its start cannot come from sample_a,
* which is already high through the wake wait.
let tfirst = 0
meas tran tfirst when v(valid)=$&vh rise=1
let frame_start = 1.25u + 2.5u*floor((tfirst - 1.25u)/2.5u) - 90u

* currents leaving each terminal into bus_sum, and the reference's sink current
* BSIM4 reports id as a magnitude. An NMOS's vds is vd - vs, a PMOS's is vs - vd.
define sign(x) x/(abs(x) + 1e-15)
let ia = sign(@m.xdut.xs_a_sum.xmn.msky130_fd_pr__nfet_01v8_lvt[vds])*@m.xdut.xs_a_sum.xmn.msky130_fd_pr__nfet_01v8_lvt[id] - sign(@m.xdut.xs_a_sum.xmp.msky130_fd_pr__pfet_01v8_lvt[vds])*@m.xdut.xs_a_sum.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
let ib = sign(@m.xdut.xs_b_sum.xmn.msky130_fd_pr__nfet_01v8_lvt[vds])*@m.xdut.xs_b_sum.xmn.msky130_fd_pr__nfet_01v8_lvt[id] - sign(@m.xdut.xs_b_sum.xmp.msky130_fd_pr__pfet_01v8_lvt[vds])*@m.xdut.xs_b_sum.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
let iref_sink = sign(@m.xdut.xref.xon.msky130_fd_pr__nfet_01v8_lvt[vds])*@m.xdut.xref.xon.msky130_fd_pr__nfet_01v8_lvt[id]
* the clamp switch is off through P4, so its two magnitudes bound what reaches bus_sum
let iclamp = @m.xdut.xs_clamp_sum.xmn.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xs_clamp_sum.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
let inet = ia + ib - iref_sink

* per bit at the end of P3 and P4, and each clock's end for the terminal extremes
* A decision edge with cmp inside the bridge's unknown band counts as unknown.
let unknown = 0
let unread_cmp = 0
let clamp_worst = 0
let wrong = 0
let input_worst = 0
let term_min = 10
let term_max = -10
let unread = 0
let f = 0
while f < 4
  let k = 0
  while k < 8
    let tp3 = frame_start + 90u*f + (7 + 4*k)*2.5u - 2n
    let tp4 = tp3 + 2.5u
    let a_p3 = 1
    let b_p3 = 1
    let net_p3 = 1
    let clamp_p4 = -1
    let decision = -100
    meas tran a_p3 find ia at=$&tp3
    meas tran b_p3 find ib at=$&tp3
    meas tran net_p3 find inet at=$&tp3
    meas tran clamp_p4 find iclamp at=$&tp4
    meas tran decision find v(cmp) at=$&tp3
    if clamp_p4 < 0
      let unread = 1
    end
    if net_p3 = 1
      let unread = 1
    end
    if a_p3 = 1
      let unread = 1
    end
    if b_p3 = 1
      let unread = 1
    end
    if decision < -50
      let unread_cmp = 1
    end
    if decision > vlow
      if decision < vhigh
        let unknown = unknown + 1
      end
    end
    if clamp_p4 > clamp_worst
      let clamp_worst = clamp_p4
    end
    if abs(net_p3) > 2n
      if (net_p3 gt 0) ne (decision gt vh)
        let wrong = wrong + 1
      end
    end
    if k = 0
      let error_a = abs(a_p3 - pin[f])
      let error_b = abs(b_p3 - pin[f])
      if error_a > input_worst
        let input_worst = error_a
      end
      if error_b > input_worst
        let input_worst = error_b
      end
    end
    let k = k + 1
  end
  let c = 0
  while c < 36
    let tclock = frame_start + 90u*f + (c + 1)*2.5u - 2n
    foreach cell a b c
      let vterm = -1
      meas tran vterm find v(xdut.term_$cell) at=$&tclock
      if vterm < 0
        let unread = 1
      end
      if vterm < term_min
        let term_min = vterm
      end
      if vterm > term_max
        let term_max = vterm
      end
    end
    let c = c + 1
  end
  let f = f + 1
end
if tfirst > 0
  if unread_cmp = 0
    echo "cmp_unknown_edges = $&unknown"
  end
  if unread + unread_cmp = 0
    let clamp_na = clamp_worst*1e9
    let input_na = input_worst*1e9
    echo "clamp_p4_na = $&clamp_na"
    echo "wrong_decisions = $&wrong"
    echo "input_error_na = $&input_na"
    echo "term_min_v = $&term_min"
    echo "term_max_v = $&term_max"
  end
end
.endc
.end
