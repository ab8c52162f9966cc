comparator testbench on the converter's bus_sum
* Two held cells and the comparator on one bus, from their schematics and not the drawn core
.include cells/si_cell.spice
.include cells/comparator.spice

.option num_threads=1
* gear, because trap rings on the comparator's supply current
.option method=gear
* Sparse in place of KLU. With KLU at ff_hot and fs_hot, buses of identical circuits and tests
* came apart by up to 94 mV at the clamp's sense node from the first P3 on, and the time step
* fell to 0.3 ns there.
.option sparse
.param edge=2n tclk=2.5u tcycle={4*tclk}
.param t1={tclk} t2={2*tclk} t3={3*tclk} t4={4*tclk} t5={5*tclk}

Vdd vdd 0 {vdd}

* master current and biases
IREF 0 iref 512n
RREF iref iref_return 100meg
VIREF_RETURN iref_return 0 0.600
CREF iref 0 1p
XREF iref vnref vncas ref_spare 0 vdd vdd 0 vdd 0 ref_sink
XBIAS vnref vbp vbpc vbnc vncas vbn_cmp vbp_cmp vbp_aux 0 vdd vdd 0 bias_gen

* cell sources return near the cells' sampling voltage
VSRC_RETURN src_return 0 0.75

* phase controls
* Each request holds its P4 level until t1, then repeats P1 to P4 every 10 us. The decision
* is taken at the end of P3, at 10, 20, 30 and 40 us.
Vsample_a sample_a 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t5} 0) r={t1}
Vsample_b sample_b 0 pwl(0 0 {t1} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t5} 0) r={t1}
Va_in a_in 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t5} 0) r={t1}
Vb_in b_in 0 pwl(0 0 {t1} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0 {t5} 0) r={t1}
Vdummy_in dummy_in 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t3} 0 {t3+edge} {vdd} {t5} {vdd}) r={t1}
Va_park a_park 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t3} {vdd} {t3+edge} 0
+ {t4} 0 {t4+edge} {vdd} {t5} {vdd}) r={t1}
Vb_park b_park 0 pwl(0 {vdd} {t1} {vdd} {t2} {vdd} {t2+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd}) r={t1}
Vsum sum 0 pwl(0 0 {t1} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0) r={t1}
Vsum_park sum_park 0 pwl(0 {vdd} {t1} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd}) r={t1}
Vcmp_in cmp_in 0 pwl(0 0 {t1} 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0) r={t1}
Vcmp_reset cmp_reset 0 pwl(0 {vdd} {t1} {vdd} {t3} {vdd} {t3+edge} 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd}) r={t1}

* control drivers, shared by the test buses
XD_sample_a sample_a sample_a_on sample_a_off vdd 0 sample_driver
XD_sample_b sample_b sample_b_on sample_b_off vdd 0 sample_driver
XD_a_in a_in a_in_on a_in_off vdd 0 switch_driver
XD_b_in b_in b_in_on b_in_off vdd 0 switch_driver
XD_dummy_in dummy_in dummy_in_on dummy_in_off vdd 0 switch_driver
XD_a_park a_park a_park_on a_park_off vdd 0 switch_driver
XD_b_park b_park b_park_on b_park_off vdd 0 switch_driver
XD_a_sum sum a_sum_on a_sum_off vdd 0 switch_driver
XD_b_sum sum b_sum_on b_sum_off vdd 0 switch_driver
XD_ref_on sum ref_on_on ref_on_off vdd 0 switch_driver
XD_ref_dump sum_park ref_dump_on ref_dump_off vdd 0 switch_driver
XD_sum_park sum_park sum_park_on sum_park_off vdd 0 switch_driver
XD_cmp_in cmp_in cmp_in_on cmp_in_off vdd 0 switch_driver
XD_cmp_reset cmp_reset cmp_reset_on cmp_reset_off vdd 0 reset_driver

* one bus_sum with its own loads, held cells, reference and comparator
* The four decisions take +256 nA, inet, -256 nA and inet, so inet follows both results.
* Each cell samples 256 nA + inet/2, and the reference takes 512 nA back off the sum.
.subckt bus_bench cmp supply vdd iref_return src_return vncas vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux
+ sample_a_on sample_a_off sample_b_on sample_b_off a_in_on a_in_off b_in_on b_in_off dummy_in_on
+ dummy_in_off a_park_on a_park_off b_park_on b_park_off a_sum_on a_sum_off b_sum_on b_sum_off
+ ref_on_on ref_on_off ref_dump_on ref_dump_off sum_park_on sum_park_off
+ cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off params: inet=0

* sampled current, parked on a dummy outside P1 and P2
ISRC src 0 pwl(0 {384n} {t4} {384n} {t4+edge} {256n+inet/2} {t4+tcycle} {256n+inet/2}
+ {t4+tcycle+edge} {128n} {t4+2*tcycle} {128n} {t4+2*tcycle+edge} {256n+inet/2})
* set after the first test, so that the second lands on its aim
ITRIM src 0 dc 0
* 10 GOhm gives the nodes a DC path for the operating point. The bench samples its source in
* one-clock phases, where the pin's 5 pF behind 100 MOhm does not settle, so the second test
* landed 5 nA from the first at fs_hot with the same source current.
RSRC src src_return 10g
CSRC src 0 1p
XS_a_in src term_a a_in_on a_in_off vdd 0 route_switch
XS_b_in src term_b b_in_on b_in_off vdd 0 route_switch
XS_dummy_in src spare dummy_in_on dummy_in_off vdd 0 route_switch
XSPARE spare vbp vbpc vbnc vdd vdd 0 dummy_load

* held cells
XA term_a sample_a_on sample_a_off vbp vbpc vbp_aux vdd 0 si_cell
XB term_b sample_b_on sample_b_off vbp vbpc vbp_aux vdd 0 si_cell
XS_a_park term_a park a_park_on a_park_off vdd 0 route_switch
XS_b_park term_b park b_park_on b_park_off vdd 0 route_switch
VA_SUM term_a sum_a 0
VB_SUM term_b sum_b 0
XS_a_sum sum_a bus a_sum_on a_sum_off vdd 0 route_switch
XS_b_sum sum_b bus b_sum_on b_sum_off vdd 0 route_switch

* reference output, its own master current
IREFB 0 irefb 512n
RREFB irefb iref_return 10g
CREFB irefb 0 1p
VREF_SUM bus ref_out 0
XREFB irefb vnrefb vncas ref_out ref_on_on ref_on_off ref_dump_on ref_dump_off vdd 0 ref_sink

* bus loads
* wire estimate
CWIRE bus 0 100f
XPARK park vbp vbpc vbnc vdd 0 park_load
XS_sum_park bus park sum_park_on sum_park_off vdd 0 route_switch
XCLAMP bus vdd 0 vbp_aux vdd 0 bus_clamp

* comparator and the sequencer's input gate
XS_cmp_in bus in cmp_in_on cmp_in_off vdd 0 route_switch
XCMP in cmp_reset_on cmp_reset_off cmp vbn_cmp vbp_cmp supply 0 comparator
XLOAD_P cmp_seen cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOAD_N cmp_seen cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends bus_bench

* test buses, in order of net current
Vsupply1 vdd supply1 0
XT1 c1 supply1 vdd iref_return src_return vncas vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux
+ sample_a_on sample_a_off sample_b_on sample_b_off a_in_on a_in_off b_in_on b_in_off dummy_in_on
+ dummy_in_off a_park_on a_park_off b_park_on b_park_off a_sum_on a_sum_off b_sum_on b_sum_off
+ ref_on_on ref_on_off ref_dump_on ref_dump_off sum_park_on sum_park_off
+ cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off bus_bench inet=-256n
Vsupply2 vdd supply2 0
XT2 c2 supply2 vdd iref_return src_return vncas vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux
+ sample_a_on sample_a_off sample_b_on sample_b_off a_in_on a_in_off b_in_on b_in_off dummy_in_on
+ dummy_in_off a_park_on a_park_off b_park_on b_park_off a_sum_on a_sum_off b_sum_on b_sum_off
+ ref_on_on ref_on_off ref_dump_on ref_dump_off sum_park_on sum_park_off
+ cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off bus_bench inet=-8n
Vsupply3 vdd supply3 0
XT3 c3 supply3 vdd iref_return src_return vncas vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux
+ sample_a_on sample_a_off sample_b_on sample_b_off a_in_on a_in_off b_in_on b_in_off dummy_in_on
+ dummy_in_off a_park_on a_park_off b_park_on b_park_off a_sum_on a_sum_off b_sum_on b_sum_off
+ ref_on_on ref_on_off ref_dump_on ref_dump_off sum_park_on sum_park_off
+ cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off bus_bench inet=-2n
Vsupply4 vdd supply4 0
XT4 c4 supply4 vdd iref_return src_return vncas vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux
+ sample_a_on sample_a_off sample_b_on sample_b_off a_in_on a_in_off b_in_on b_in_off dummy_in_on
+ dummy_in_off a_park_on a_park_off b_park_on b_park_off a_sum_on a_sum_off b_sum_on b_sum_off
+ ref_on_on ref_on_off ref_dump_on ref_dump_off sum_park_on sum_park_off
+ cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off bus_bench inet=-1n
Vsupply5 vdd supply5 0
XT5 c5 supply5 vdd iref_return src_return vncas vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux
+ sample_a_on sample_a_off sample_b_on sample_b_off a_in_on a_in_off b_in_on b_in_off dummy_in_on
+ dummy_in_off a_park_on a_park_off b_park_on b_park_off a_sum_on a_sum_off b_sum_on b_sum_off
+ ref_on_on ref_on_off ref_dump_on ref_dump_off sum_park_on sum_park_off
+ cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off bus_bench inet=1n
Vsupply6 vdd supply6 0
XT6 c6 supply6 vdd iref_return src_return vncas vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux
+ sample_a_on sample_a_off sample_b_on sample_b_off a_in_on a_in_off b_in_on b_in_off dummy_in_on
+ dummy_in_off a_park_on a_park_off b_park_on b_park_off a_sum_on a_sum_off b_sum_on b_sum_off
+ ref_on_on ref_on_off ref_dump_on ref_dump_off sum_park_on sum_park_off
+ cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off bus_bench inet=2n
Vsupply7 vdd supply7 0
XT7 c7 supply7 vdd iref_return src_return vncas vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux
+ sample_a_on sample_a_off sample_b_on sample_b_off a_in_on a_in_off b_in_on b_in_off dummy_in_on
+ dummy_in_off a_park_on a_park_off b_park_on b_park_off a_sum_on a_sum_off b_sum_on b_sum_off
+ ref_on_on ref_on_off ref_dump_on ref_dump_off sum_park_on sum_park_off
+ cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off bus_bench inet=8n
Vsupply8 vdd supply8 0
XT8 c8 supply8 vdd iref_return src_return vncas vbp vbpc vbnc vbn_cmp vbp_cmp vbp_aux
+ sample_a_on sample_a_off sample_b_on sample_b_off a_in_on a_in_off b_in_on b_in_off dummy_in_on
+ dummy_in_off a_park_on a_park_off b_park_on b_park_off a_sum_on a_sum_off b_sum_on b_sum_off
+ ref_on_on ref_on_off ref_dump_on ref_dump_off sum_park_on sum_park_off
+ cmp_in_on cmp_in_off cmp_reset_on cmp_reset_off bus_bench inet=256n

.control
save vdd c1 c2 c3 c4 c5 c6 c7 c8 xt1.bus xt2.bus xt3.bus xt4.bus xt5.bus xt6.bus xt7.bus xt8.bus
+ i(vsupply1) i(vsupply2) i(vsupply3) i(vsupply4) i(vsupply5) i(vsupply6) i(vsupply7) i(vsupply8)
+ i(v.xt1.va_sum) i(v.xt1.vb_sum) i(v.xt1.vref_sum) i(v.xt2.va_sum) i(v.xt2.vb_sum) i(v.xt2.vref_sum)
+ i(v.xt3.va_sum) i(v.xt3.vb_sum) i(v.xt3.vref_sum) i(v.xt4.va_sum) i(v.xt4.vb_sum) i(v.xt4.vref_sum)
+ i(v.xt5.va_sum) i(v.xt5.vb_sum) i(v.xt5.vref_sum) i(v.xt6.va_sum) i(v.xt6.vb_sum) i(v.xt6.vref_sum)
+ i(v.xt7.va_sum) i(v.xt7.vb_sum) i(v.xt7.vref_sum) i(v.xt8.va_sum) i(v.xt8.vb_sum) i(v.xt8.vref_sum)

* Each bus's first test lands up to about 1 nA off its aim, through the cells' and the
* reference's own errors. The run pauses after it, and the source is moved by half the miss, so
* the second test lands on its aim.
compose aims values (-256) (-8) (-2) (-1) 1 2 8 256
stop when time = 20.1u
tran 50n 40.05u
let window = (time gt 19.89u) * (time lt 19.99u)
let into = i(v.xt1.va_sum) + i(v.xt1.vb_sum) - i(v.xt1.vref_sum)
let trim = (aims[0] - mean(into*window)/mean(window)*1e9)/2*1e-9
alter i.xt1.itrim dc = $&trim
let into = i(v.xt2.va_sum) + i(v.xt2.vb_sum) - i(v.xt2.vref_sum)
let trim = (aims[1] - mean(into*window)/mean(window)*1e9)/2*1e-9
alter i.xt2.itrim dc = $&trim
let into = i(v.xt3.va_sum) + i(v.xt3.vb_sum) - i(v.xt3.vref_sum)
let trim = (aims[2] - mean(into*window)/mean(window)*1e9)/2*1e-9
alter i.xt3.itrim dc = $&trim
let into = i(v.xt4.va_sum) + i(v.xt4.vb_sum) - i(v.xt4.vref_sum)
let trim = (aims[3] - mean(into*window)/mean(window)*1e9)/2*1e-9
alter i.xt4.itrim dc = $&trim
let into = i(v.xt5.va_sum) + i(v.xt5.vb_sum) - i(v.xt5.vref_sum)
let trim = (aims[4] - mean(into*window)/mean(window)*1e9)/2*1e-9
alter i.xt5.itrim dc = $&trim
let into = i(v.xt6.va_sum) + i(v.xt6.vb_sum) - i(v.xt6.vref_sum)
let trim = (aims[5] - mean(into*window)/mean(window)*1e9)/2*1e-9
alter i.xt6.itrim dc = $&trim
let into = i(v.xt7.va_sum) + i(v.xt7.vb_sum) - i(v.xt7.vref_sum)
let trim = (aims[6] - mean(into*window)/mean(window)*1e9)/2*1e-9
alter i.xt7.itrim dc = $&trim
let into = i(v.xt8.va_sum) + i(v.xt8.vb_sum) - i(v.xt8.vref_sum)
let trim = (aims[7] - mean(into*window)/mean(window)*1e9)/2*1e-9
alter i.xt8.itrim dc = $&trim
resume
linearize
if length(time) <> 802
  echo "linearize failed"
  quit
end
let vsupply = v(vdd)[0]

* net current into each bus from the cells and the reference
let bus1 = xt1.bus
let into1 = i(v.xt1.va_sum) + i(v.xt1.vb_sum) - i(v.xt1.vref_sum)
let bus2 = xt2.bus
let into2 = i(v.xt2.va_sum) + i(v.xt2.vb_sum) - i(v.xt2.vref_sum)
let bus3 = xt3.bus
let into3 = i(v.xt3.va_sum) + i(v.xt3.vb_sum) - i(v.xt3.vref_sum)
let bus4 = xt4.bus
let into4 = i(v.xt4.va_sum) + i(v.xt4.vb_sum) - i(v.xt4.vref_sum)
let bus5 = xt5.bus
let into5 = i(v.xt5.va_sum) + i(v.xt5.vb_sum) - i(v.xt5.vref_sum)
let bus6 = xt6.bus
let into6 = i(v.xt6.va_sum) + i(v.xt6.vb_sum) - i(v.xt6.vref_sum)
let bus7 = xt7.bus
let into7 = i(v.xt7.va_sum) + i(v.xt7.vb_sum) - i(v.xt7.vref_sum)
let bus8 = xt8.bus
let into8 = i(v.xt8.va_sum) + i(v.xt8.vb_sum) - i(v.xt8.vref_sum)

* decisions at the edges that end P3
* Samples are 50 ns apart, so the edge at 10 us is sample 200. Each decision with at least
* 0.9 nA of net current is judged against that current's sign. The first test of a bus can land
* closer to zero than that, and is then left out.
compose ladder values (-256) (-8) (-2) (-1) 1 2 8 256
let errors = 0
let judged = 0
let midrail = 0
let wrong = vector(8)*0
foreach j 1 2 3 4 5 6 7 8
  let trace = c$j
  let bus = bus$j
  let into = into$j
  let k = 0
  while k < 4
    let edge = 200 + 200*k
    let value = trace[edge]
    let got = -1
    if value > 0.7*vsupply
      let got = 1
    end
    if value < 0.3*vsupply
      let got = 0
    end
    if got < 0
      let midrail = midrail + 1
    end
    let net = mean(into[edge - 10, edge - 1])*1e9
    let start = bus[edge - 50]
    let stop = bus[edge]
    echo "bus $j decision $&k: cmp $&value, net $&net nA, bus $&start to $&stop V"
    if abs(net) >= 0.9
      let judged = judged + 1
      if got <> (net gt 0)
        let errors = errors + 1
        let wrong[$j - 1] = 1
        echo "wrong decision on bus $j, decision $&k"
      end
    end
    let k = k + 1
  end
end

* smallest magnitude decided right, along with every larger one
let threshold = 0
let good = 1
let i = 0
while i < 4
  if wrong[i] = 1 or wrong[7 - i] = 1
    let good = 0
  end
  if good = 1
    let threshold = abs(ladder[i])
  end
  let i = i + 1
end

let supply = 0
foreach j 1 2 3 4 5 6 7 8
  let trace = i(vsupply$j)
  let supply = supply + mean(trace)/8
end
let supply_ua = supply*1e6

echo "decisions judged: $&judged"
echo "decision_errors = $&errors"
if threshold > 0
  echo "threshold_na = $&threshold"
else
  echo "no test current decided right at both signs"
end
echo "cmp_mid_rail = $&midrail"
echo "supply_ua = $&supply_ua"
.endc
.end
