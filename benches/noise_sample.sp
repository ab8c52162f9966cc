* noise_sample: noise that one si_cell takes into its sample, on the converter's own bias and bus
* ngspice's devices are silent in transient, so these are .noise estimates of a clocked circuit.
.include cells/si_cell.spice
.options num_threads=1
.param sample_current=256n

Vdd vdd 0 {vdd}
Vret ret 0 0.75

* master current into the reference sink, which makes vnref for the bias generator
Vrefret rret 0 0.600
Iref rret iref 512n
Rref iref rret 100meg
Cref iref rret 1p
Xsink iref vnref vncas refout 0 vdd vdd 0 vdd 0 ref_sink
Xbias vnref vbp vbpc vbnc vncas vbn_cmp vbp_cmp vbp_aux 0 vdd vdd 0 bias_gen

* cell sampling through its route switch
Vs s 0 {vdd}
Vsb sb 0 0
Von on 0 {vdd}
Voff off 0 0
XCELL t s sb vbp vbpc vbp_aux vdd 0 si_cell
XROUTE t bus on off vdd 0 route_switch

* bus and a high-impedance source, sunk by the cell as C sinks its residue
Cbus bus 0 0.3p
Rsrc bus ret 100meg
Isrc 0 bus dc {sample_current} ac 1

.control
op

* gm of the sampling cell, from the bus current to the hold node well inside the loop's bandwidth
ac lin 1 1k 1k
let gm = 1/abs(v(xcell.g))
set gm_value = "$&gm"


* Noise below 100 kHz is left out. A sample is used one to three phases (2.5 to 7.5 us) after it
* is taken, so slower components are nearly the same in the held current and in the sample, and cancel.
noise v(xcell.g) Isrc dec 20 100k 10g 1
let hold_noise_uv = onoise_total*1e6
let gm_us = $gm_value*1e6
let sample_noise_na = onoise_total*$gm_value*1e9

* shares on the hold node
let memory = onoise_total.m.xcell.xm.msky130_fd_pr__nfet_01v8_lvt
let cascode = onoise_total.m.xcell.xmc.msky130_fd_pr__nfet_01v8_lvt
let booster_n = onoise_total.m.xcell.xbn.msky130_fd_pr__nfet_01v8_lvt
let booster_p = onoise_total.m.xcell.xbp.msky130_fd_pr__pfet_01v8
let j1 = onoise_total.m.xcell.xj1.msky130_fd_pr__pfet_01v8
let j2 = onoise_total.m.xcell.xj2.msky130_fd_pr__pfet_01v8
let j_cascode = onoise_total.m.xcell.xjc.msky130_fd_pr__pfet_01v8
let sample_n = onoise_total.m.xcell.xsn.msky130_fd_pr__nfet_01v8_lvt
let sample_p = onoise_total.m.xcell.xsp.msky130_fd_pr__pfet_01v8
let dummy_n = onoise_total.m.xcell.xdn.msky130_fd_pr__nfet_01v8_lvt
let dummy_p = onoise_total.m.xcell.xdp.msky130_fd_pr__pfet_01v8
let route_n = onoise_total.m.xroute.xmn.msky130_fd_pr__nfet_01v8_lvt
let route_p = onoise_total.m.xroute.xmp.msky130_fd_pr__pfet_01v8_lvt
let memory_uv = memory*1e6
let cascode_uv = cascode*1e6
let booster_uv = sqrt(booster_n^2 + booster_p^2)*1e6
let j_units_uv = sqrt(j1^2 + j2^2)*1e6
let j_cascode_uv = j_cascode*1e6
let switches_uv = sqrt(sample_n^2 + sample_p^2 + dummy_n^2 + dummy_p^2 + route_n^2 + route_p^2)*1e6
let other_uv = sqrt(onoise_total^2 - memory^2 - cascode^2 - booster_n^2 - booster_p^2 - j1^2 - j2^2 - j_cascode^2 - sample_n^2 - sample_p^2 - dummy_n^2 - dummy_p^2 - route_n^2 - route_p^2)*1e6

echo "gm_us = $&gm_us"
echo "hold_noise_uv = $&hold_noise_uv"
echo "sample_noise_na = $&sample_noise_na"
echo "memory_uv = $&memory_uv"
echo "cascode_uv = $&cascode_uv"
echo "booster_uv = $&booster_uv"
echo "j_units_uv = $&j_units_uv"
echo "j_cascode_uv = $&j_cascode_uv"
echo "switches_uv = $&switches_uv"
echo "other_uv = $&other_uv"
.endc
.end
