comparator testbench

.option num_threads=1
* gear, because trap rings on the comparator's supply current
.option method=gear
.param tclk=2.5u edge=2n tcycle={3*tclk}

* supplies and bench biases
Vdd vdd 0 {vdd}
Ibn vdd vbn_cmp 1.5u
XBN vbn_cmp vbn_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibp vbp_cmp 0 1.5u
XBP vbp_cmp vbp_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ij vbp 0 1.536u
XBJ vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ijc vbpc 0 1.536u
XBJC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bus clamp stand-in
* Its edges sit at 0.6 and 1.3 V, 1 nA each, so it leaks under 20 pA for every start voltage.
Vclamp_low clamp_low 0 0.6
Iclamp_low vdd vclo 1n
XCLOR vclo vclo clamp_low 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vclamp_high clamp_high 0 1.3
Iclamp_high vchi 0 1n
XCHIR vchi vchi clamp_high vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* phases: P2 parked in reset, P3 released on the bus, P4 isolated in reset
Vrst rst 0 pulse({vdd} 0 {tclk} {edge} {edge} {tclk-edge} {tcycle})
Vrstb rstb 0 pulse(0 {vdd} {tclk} {edge} {edge} {tclk-edge} {tcycle})
Vcin cin 0 pulse({vdd} 0 {2*tclk} {edge} {edge} {tclk-edge} {tcycle})
Vcinb cinb 0 pulse(0 {vdd} {2*tclk} {edge} {edge} {tclk-edge} {tcycle})

* one bus with its comparator
* The four decisions take +256 nA, inet, -256 nA and inet, so inet follows both results.
.subckt testbed cmp supply shift vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi params: inet=0
Cwire bus 0 0.3p

* park load stand-in
XJ pj vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJC park vbpc pj vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPARK park park shift shift sky130_fd_pr__nfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSPARK park bus rst rstb vdd 0 route_switch

XCLO vdd vclo bus 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCHI 0 vchi bus vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* net current of the held cells and the reference, P3 only
Inet 0 bus pwl(0 0
+ {tclk} 0 {tclk+edge} 256n {2*tclk} 256n {2*tclk+edge} 0
+ {tcycle+tclk} 0 {tcycle+tclk+edge} {inet} {tcycle+2*tclk} {inet} {tcycle+2*tclk+edge} 0
+ {2*tcycle+tclk} 0 {2*tcycle+tclk+edge} -256n {2*tcycle+2*tclk} -256n {2*tcycle+2*tclk+edge} 0
+ {3*tcycle+tclk} 0 {3*tcycle+tclk+edge} {inet} {3*tcycle+2*tclk} {inet} {3*tcycle+2*tclk+edge} 0)
Rnet bus park 100Meg

XSCMP bus in cin cinb vdd 0 route_switch
XDUT in rst rstb cmp vbn_cmp vbp_cmp supply 0 comparator
.ends testbed

* bus parked at the park load's own voltage
Vsupply1 vdd supply1 0
Vshift1 shift1 0 0
XT1 c1 supply1 shift1 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-256n
Vsupply2 vdd supply2 0
Vshift2 shift2 0 0
XT2 c2 supply2 shift2 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-8n
Vsupply3 vdd supply3 0
Vshift3 shift3 0 0
XT3 c3 supply3 shift3 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-2n
Vsupply4 vdd supply4 0
Vshift4 shift4 0 0
XT4 c4 supply4 shift4 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-1n
Vsupply5 vdd supply5 0
Vshift5 shift5 0 0
XT5 c5 supply5 shift5 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=1n
Vsupply6 vdd supply6 0
Vshift6 shift6 0 0
XT6 c6 supply6 shift6 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=2n
Vsupply7 vdd supply7 0
Vshift7 shift7 0 0
XT7 c7 supply7 shift7 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=8n
Vsupply8 vdd supply8 0
Vshift8 shift8 0 0
XT8 c8 supply8 shift8 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=256n

* bus parked at 0.85 V
Vsupply9 vdd supply9 0
Vshift9 shift9 0 0
XT9 c9 supply9 shift9 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-256n
Vsupply10 vdd supply10 0
Vshift10 shift10 0 0
XT10 c10 supply10 shift10 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-2n
Vsupply11 vdd supply11 0
Vshift11 shift11 0 0
XT11 c11 supply11 shift11 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-1n
Vsupply12 vdd supply12 0
Vshift12 shift12 0 0
XT12 c12 supply12 shift12 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=1n
Vsupply13 vdd supply13 0
Vshift13 shift13 0 0
XT13 c13 supply13 shift13 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=2n
Vsupply14 vdd supply14 0
Vshift14 shift14 0 0
XT14 c14 supply14 shift14 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=256n

* bus parked at 1.15 V
Vsupply15 vdd supply15 0
Vshift15 shift15 0 0
XT15 c15 supply15 shift15 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-256n
Vsupply16 vdd supply16 0
Vshift16 shift16 0 0
XT16 c16 supply16 shift16 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-2n
Vsupply17 vdd supply17 0
Vshift17 shift17 0 0
XT17 c17 supply17 shift17 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-1n
Vsupply18 vdd supply18 0
Vshift18 shift18 0 0
XT18 c18 supply18 shift18 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=1n
Vsupply19 vdd supply19 0
Vshift19 shift19 0 0
XT19 c19 supply19 shift19 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=2n
Vsupply20 vdd supply20 0
Vshift20 shift20 0 0
XT20 c20 supply20 shift20 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=256n

* extra rungs of the threshold sweep, bus at the park load's own voltage
Vsupply21 vdd supply21 0
Vshift21 shift21 0 0
XT21 c21 supply21 shift21 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-3n
Vsupply22 vdd supply22 0
Vshift22 shift22 0 0
XT22 c22 supply22 shift22 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-1.5n
Vsupply23 vdd supply23 0
Vshift23 shift23 0 0
XT23 c23 supply23 shift23 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-0.6n
Vsupply24 vdd supply24 0
Vshift24 shift24 0 0
XT24 c24 supply24 shift24 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=-0.3n
Vsupply25 vdd supply25 0
Vshift25 shift25 0 0
XT25 c25 supply25 shift25 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=0n
Vsupply26 vdd supply26 0
Vshift26 shift26 0 0
XT26 c26 supply26 shift26 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=0.3n
Vsupply27 vdd supply27 0
Vshift27 shift27 0 0
XT27 c27 supply27 shift27 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=0.6n
Vsupply28 vdd supply28 0
Vshift28 shift28 0 0
XT28 c28 supply28 shift28 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=1.5n
Vsupply29 vdd supply29 0
Vshift29 shift29 0 0
XT29 c29 supply29 shift29 vdd rst rstb cin cinb vbn_cmp vbp_cmp vbp vbpc vclo vchi testbed inet=3n

.control
save vdd c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29
+ xt1.park xt1.bus xt9.bus xt15.bus
+ i(vsupply1) i(vsupply2) i(vsupply3) i(vsupply4) i(vsupply5) i(vsupply6) i(vsupply7) i(vsupply8) i(vsupply9) i(vsupply10) i(vsupply11) i(vsupply12) i(vsupply13) i(vsupply14) i(vsupply15) i(vsupply16) i(vsupply17) i(vsupply18) i(vsupply19) i(vsupply20)

* park voltages of 0.85 and 1.15 V
op
let vpark = v(xt1.park)
let shift_low = 0.85 - vpark
let shift_high = 1.15 - vpark
foreach j 9 10 11 12 13 14
  alter vshift$j dc = $&shift_low
end
foreach j 15 16 17 18 19 20
  alter vshift$j dc = $&shift_high
end

tran 5n 30u
linearize
if length(time) <> 6001
  echo "linearize failed"
  quit
end
let vsupply = v(vdd)[0]
let bus_nominal = xt1.bus[490]
let bus_low = xt9.bus[490]
let bus_high = xt15.bus[490]
echo "bus before release: $&bus_low $&bus_nominal $&bus_high"

* decisions, read 100 ns before each edge
compose positive values 0 0 0 0 1 1 1 1 0 0 0 1 1 1 0 0 0 1 1 1
let errors = 0
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let expected = vector(4)
  let expected[0] = 1
  let expected[1] = positive[$j - 1]
  let expected[2] = 0
  let expected[3] = positive[$j - 1]
  let trace = c$j
  let k = 0
  while k < 4
    let value = trace[980 + 1500*k]
    let got = -1
    if value > 0.7*vsupply
      let got = 1
    end
    if value < 0.3*vsupply
      let got = 0
    end
    if got <> expected[k]
      let errors = errors + 1
      echo "wrong decision: testbed $j, decision $&k, cmp $&value"
    end
    let k = k + 1
  end
end

* cmp inside the bridge's unknown band at the edge
let midrail = 0
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let trace = c$j
  let k = 0
  while k < 4
    let value = trace[999 + 1500*k]
    if value > 0.3*vsupply and value < 0.7*vsupply
      let midrail = midrail + 1
      echo "mid-rail: testbed $j, decision $&k, cmp $&value"
    end
    let k = k + 1
  end
end

* threshold from the sweep, after a one and after a zero
compose ladder values (-256) (-8) (-3) (-2) (-1.5) (-1) (-0.6) (-0.3) 0 0.3 0.6 1 1.5 2 3 8 256
let bracketed = 1
let threshold = 0
foreach k 1 3
  let ones = vector(17)*0
  let i = 0
  foreach j 1 2 21 3 22 4 23 24 25 26 27 5 28 6 29 7 8
    let trace = c$j
    let value = trace[980 + 1500*$k]
    if value > 0.7*vsupply
      let ones[i] = 1
    end
    if value > 0.3*vsupply and value < 0.7*vsupply
      let ones[i] = -17
    end
    let i = i + 1
  end
  let count = mean(ones)*17
  let first = 17 - count
  let monotonic = 1
  let i = 0
  while i < 17
    if ones[i] <> (i >= first)
      let monotonic = 0
    end
    let i = i + 1
  end
  if monotonic = 0 or count < 1 or count > 16
    let bracketed = 0
  else
    let step = (ladder[first - 1] + ladder[first])/2
    echo "threshold after decision $k: $&step nA"
    let threshold = threshold + step/2
  end
end

let supply = 0
foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let trace = i(vsupply$j)
  let supply = supply + mean(trace)/20
end
let supply_ua = supply*1e6

echo "decision_errors = $&errors"
if bracketed = 1
  echo "threshold_na = $&threshold"
else
  echo "threshold not bracketed by the sweep"
end
echo "cmp_mid_rail = $&midrail"
echo "supply_ua = $&supply_ua"
.endc
.end
