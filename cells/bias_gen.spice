* bias_gen: J mirror, constant-gm reference with start-up, power-down
.subckt bias_gen vnref vbp vbpc vbnc vncas vbn_cmp vbp_cmp vbp_aux pd pdb vdd vss

* J mirror
* twelve 128 nA units of the iref input give J = 1.536 uA. Each w=4 l=25 unit is two l=12.5
* devices in series because the nfet_01v8 bins stop at l=20
* no cascode here, because at 1.6 V and -40 C the diode node sits near 0.2 V
XMJ1A jsum vnref jmid1 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ1B jmid1 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ2A jsum vnref jmid2 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ2B jmid2 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ3A jsum vnref jmid3 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ3B jmid3 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ4A jsum vnref jmid4 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ4B jmid4 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ5A jsum vnref jmid5 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ5B jmid5 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ6A jsum vnref jmid6 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ6B jmid6 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ7A jsum vnref jmid7 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ7B jmid7 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ8A jsum vnref jmid8 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ8B jmid8 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ9A jsum vnref jmid9 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ9B jmid9 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ10A jsum vnref jmid10 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ10B jmid10 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ11A jsum vnref jmid11 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ11B jmid11 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ12A jsum vnref jmid12 vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJ12B jmid12 vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMJEN jdiode pdb jsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* exact copy of the cells' J source and cascode, diode-connected through the cascode
* two w=1 l=4 units, the J unit of every device on vbp
XMJS1 jcas jdiode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJS2 jcas jdiode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJC jdiode vbpc jcas vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* J cascode gate
* weak diode on one 128 nA unit puts vbpc near 0.28 V at tt. At 1.6 V and -40 C it bottoms
* out near vss, which is where the pair wants it with the terminal at 1.15 V
XMPC1 pc1 vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 vbpc vbpc pc1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPCEN vbpc pdb pcsum vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCA pcsum vnref pcmid vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPCB pcmid vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* J line filter
* 2 Meg and 9 pF put the J line corner near 8 kHz
XRF1 jdiode rf1 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRF4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRF5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRF6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRF7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRF8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRF9 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRF10 rf9 vbp vss sky130_fd_pr__res_high_po w=0.35 l=200
XCF1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF5 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* filter bypass after wake-up
* the filter alone would take about 100 us to settle, so the switch shorts it until the
* timer capacitor, charged from the reference, trips the inverter (about 35 us at tt)
XMFAST vbp fast jdiode vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTCHG timer vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT timer vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XMTRST timer pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTINVP fast timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTINVN fast timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* constant-gm core
* 1:8 pair in weak inversion, so I*R is about n*UT*ln(8) and the core runs near 0.45 uA
XMN1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_1 vp vn ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_3 vp vn ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_4 vp vn ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_5 vp vn ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_6 vp vn ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_7 vp vn ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_8 vp vn ns vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRC1 ns rc1 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRC2 rc1 rc2 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRC3 rc2 rc3 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRC4 rc3 vss vss sky130_fd_pr__res_high_po w=0.69 l=80
XMP1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* kick is precharged high in power-down and follows the supply on a ramp, pulls vp down
* until the core conducts, then the sense device holds it at vss
XMSUP kick pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCSU kick vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMSSENSE kick vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSKICK vp kick kickmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSEN kickmid pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbn_cmp
* three w=1 l=4 in series at the core current copy one w=1 l=4 at about 1.5 uA
XMBN vbn_cmp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBNA vbn_cmp vbn_cmp bn1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNB bn1 vbn_cmp bn2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBNC bn2 vbn_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp_cmp
XMBP vbp_cmp vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBPA vbp_cmp vbp_cmp bp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPB bp1 vbp_cmp bp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBPC bp2 vbp_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbp_aux
* Unfiltered J line for the clamp's replicas and the cells' cascode boosters, kept apart from vbp
* so that their switching kicks stay off the filtered line. Three mirror units into four J source
* units in series, so a w=2 l=4 device on it carries J. A single quarter-width diode runs at
* another threshold and gave half of J.
XCL1U cl1 vnref cl1m vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCL1L cl1m vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCL2U cl1 vnref cl2m vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCL2L cl2m vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCL3U cl1 vnref cl3m vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCL3L cl3m vnref vss vss sky130_fd_pr__nfet_01v8 w=4 l=12.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLE vbp_aux pdb cl1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLD1 cld1 vbp_aux vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLD2 cld2 vbp_aux cld1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLD3 cld3 vbp_aux cld2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLD4 vbp_aux vbp_aux cld3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLUP vbp_aux pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vncas
* replica of the ref_sink cascode at 128 nA a unit, its source lifted by the 11-unit
* resistor to about 0.19 V at tt (0.13 V cold, 0.24 V hot). The ratio to the core
* resistor sets it, so it follows temperature and not the resistor corner
XMNC vncas vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCD1 vncas vncas ncs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCD2 vncas vncas ncs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCD3 vncas vncas ncs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCD4 vncas vncas ncs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN1 ncs rn1 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRN2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRN3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRN4 rn3 rn4 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRN5 rn4 rn5 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRN6 rn5 rn6 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRN7 rn6 rn7 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRN8 rn7 rn8 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRN9 rn8 rn9 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRN10 rn9 rn10 vss sky130_fd_pr__res_high_po w=0.69 l=80
XRN11 rn10 ncen vss sky130_fd_pr__res_high_po w=0.69 l=80
XMNCEN ncen pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbnc
* replica of the cell's cascode over a diode on one J copy, so the memory keeps about 0.5 V
* of Vds at every corner
XMBC1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBC2 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBCD1 vbnc vbnc bc1 vss sky130_fd_pr__nfet_01v8_lvt w=9 l=6 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMBCD2 bc1 bc1 bcen vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=6 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMBCEN bcen pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
XMUP1 jdiode pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUP2 vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUP3 vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUP4 vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUP5 vncas pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUP7 vbp_cmp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN1 vn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN2 vbn_cmp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vbnc goes low, not high, so no cell or dummy memory conducts and the dummy's own power-down
* path alone carries the input current
XMDN3 vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias_gen
