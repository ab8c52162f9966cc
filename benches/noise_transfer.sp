* noise_transfer: output noise of a held si_cell as it reaches the next cell's sample
* ngspice's devices are silent in transient, so these are .noise estimates of a clocked circuit.
.include cells/si_cell.spice
.options num_threads=1
.param held_current=256n

Vdd vdd 0 {vdd}
Vret ret 0 0.75

* master current into the reference sink, which makes vnref for the bias generator
Vrefret rret 0 0.600
Iref rret iref 512n
Rref iref rret 100meg
Cref iref rret 1p
Xsink iref vnref vncas refout 0 vdd vdd 0 vdd 0 ref_sink
Xbias vnref vbp vbpc vbnc vncas vbn_cmp vbp_cmp vbp_aux 0 vdd vdd 0 bias_gen

* switch controls, set for the first operating point
* The held cell first samples its current from the source bus. The control block then opens its
* sampling switch, moves it onto the receiving bus and ties its hold node to the voltage it took.
Von on 0 {vdd}
Voff off 0 0
Vheld_s held_s 0 {vdd}
Vheld_sb held_sb 0 0
Vsource_on source_on 0 {vdd}
Vsource_off source_off 0 0
Vdrive_on drive_on 0 0
Vdrive_off drive_off 0 {vdd}

* held cell, its source and its hold-node tie
XHELD held held_s held_sb vbp vbpc vbp_aux vdd 0 si_cell
XSOURCE held source source_on source_off vdd 0 route_switch
Csource source 0 0.3p
Rsource source ret 100meg
Isource 0 source dc {held_current}
Vtie tie 0 0
Rtie xheld.g tie 1g

* receiving cell, sampling from the bus through two route switches
XDRIVE held bus drive_on drive_off vdd 0 route_switch
Cbus bus 0 0.3p
XRECEIVE receive bus on off vdd 0 route_switch
XCELL receive on off vbp vbpc vbp_aux vdd 0 si_cell
Itest 0 bus dc 0 ac 1

.control
op

* Tie the held node to the voltage it sampled, corrected once for the off switch's leakage
let vheld = v(xheld.g)
let vsupply = v(vdd)
set vheld_value = "$&vheld"
alter vtie dc = $&vheld
alter vheld_s dc = 0
alter vheld_sb dc = $&vsupply
alter vsource_on dc = 0
alter vsource_off dc = $&vsupply
alter vdrive_on dc = $&vsupply
alter vdrive_off dc = 0
alter isource dc = 0
op
let vtie_next = 2*$vheld_value - v(xheld.g)
alter vtie dc = $&vtie_next
op
let held_offset_mv = (v(xheld.g) - $vheld_value)*1e3
echo "held_offset_mv = $&held_offset_mv"

* gm of the receiving cell, from the bus current to its hold node well inside the loop's bandwidth
ac lin 1 1k 1k
let gm = 1/abs(v(xcell.g))
set gm_value = "$&gm"

* Noise below 100 kHz is left out, as in noise_sample.
noise v(xcell.g) Itest dec 20 100k 10g 1

* shares on the receiving cell's hold node
let driver = 0
foreach device xheld.xm.msky130_fd_pr__nfet_01v8_lvt xheld.xmc.msky130_fd_pr__nfet_01v8_lvt xheld.xbn.msky130_fd_pr__nfet_01v8_lvt xheld.xbp.msky130_fd_pr__pfet_01v8 xheld.xj1.msky130_fd_pr__pfet_01v8 xheld.xj2.msky130_fd_pr__pfet_01v8 xheld.xjc.msky130_fd_pr__pfet_01v8 xheld.xsn.msky130_fd_pr__nfet_01v8_lvt xheld.xsp.msky130_fd_pr__pfet_01v8 xheld.xdn.msky130_fd_pr__nfet_01v8_lvt xheld.xdp.msky130_fd_pr__pfet_01v8 xdrive.xmn.msky130_fd_pr__nfet_01v8_lvt xdrive.xmp.msky130_fd_pr__pfet_01v8_lvt
  let driver = driver + onoise_total.m.$device^2
end
let receiver = 0
foreach device xcell.xm.msky130_fd_pr__nfet_01v8_lvt xcell.xmc.msky130_fd_pr__nfet_01v8_lvt xcell.xbn.msky130_fd_pr__nfet_01v8_lvt xcell.xbp.msky130_fd_pr__pfet_01v8 xcell.xj1.msky130_fd_pr__pfet_01v8 xcell.xj2.msky130_fd_pr__pfet_01v8 xcell.xjc.msky130_fd_pr__pfet_01v8 xcell.xsn.msky130_fd_pr__nfet_01v8_lvt xcell.xsp.msky130_fd_pr__pfet_01v8 xcell.xdn.msky130_fd_pr__nfet_01v8_lvt xcell.xdp.msky130_fd_pr__pfet_01v8 xreceive.xmn.msky130_fd_pr__nfet_01v8_lvt xreceive.xmp.msky130_fd_pr__pfet_01v8_lvt
  let receiver = receiver + onoise_total.m.$device^2
end

let gm_us = $gm_value*1e6
let transfer_noise_uv = onoise_total*1e6
let driver_noise_uv = sqrt(driver)*1e6
let receiver_noise_uv = sqrt(receiver)*1e6
let other_uv = sqrt(onoise_total^2 - driver - receiver)*1e6
let driver_noise_na = sqrt(driver)*$gm_value*1e9
let transfer_noise_na = onoise_total*$gm_value*1e9
echo "gm_us = $&gm_us"
echo "transfer_noise_uv = $&transfer_noise_uv"
echo "driver_noise_uv = $&driver_noise_uv"
echo "receiver_noise_uv = $&receiver_noise_uv"
echo "other_uv = $&other_uv"
echo "driver_noise_na = $&driver_noise_na"
echo "transfer_noise_na = $&transfer_noise_na"
.endc
.end
