# nanoamp_core layout: cells A, B, C and the comparator, drawn with the PDK's own device generators

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir
load nanoamp_core


# Drawing helpers
proc on_grid {value} { expr {round($value / 0.005) * 0.005} }
proc um {value} { format "%.3fum" [on_grid $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

set m2_shapes {}
set m1_shapes {}
# A track name net:tag is one more track of that net in the same channel
proc net_of {name} { lindex [split $name :] 0 }
proc keep_m2 {net x1 y1 x2 y2} { lappend ::m2_shapes [list [net_of $net] $x1 $y1 $x2 $y2] }
proc keep_m1 {net x1 y1 x2 y2} { lappend ::m1_shapes [list [net_of $net] $x1 $y1 $x2 $y2] }

# via1 pads are 0.26 x 0.32, long side along the given axis
proc via1 {net x y {axis y}} {
    if {$axis eq "y"} { set dx 0.13; set dy 0.16 } else { set dx 0.16; set dy 0.13 }
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    keep_m1 $net [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    keep_m2 $net [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# via1 and via2 up to a metal3 line at x
proc via_stack {net x y} {
    via1 $net $x $y y
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.585}]
    keep_m2 $net [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.585}]
    rect via2 [expr {$x - 0.14}] [expr {$y + 0.26}] [expr {$x + 0.14}] [expr {$y + 0.54}]
}

proc m2_wire {net x y1 y2} {
    set low [expr {min($y1, $y2) - 0.16}]
    set high [expr {max($y1, $y2) + 0.16}]
    rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    keep_m2 $net [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}

# Channels of metal1 tracks
set pitch 0.7
set channel_base(ch0) 0.0
set channel_base(ch1) 16.5
set channel_base(ch2) 36.3
set row_y(n) 10.0
set row_y(p) 30.25

proc track_y {channel index} { expr {$::channel_base($channel) + $index * $::pitch} }

proc track_of {channel net} {
    if {![info exists ::track($channel,$net)]} { error "no $channel track for $net" }
    return $::track($channel,$net)
}

proc touch_track {channel net x} {
    set key $channel,$net
    if {[info exists ::extent($key)]} {
        lassign $::extent($key) low high
        set ::extent($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set ::extent($key) [list $x $x]
    }
}

proc draw_tracks {} {
    foreach key [lsort [array names ::extent]] {
        lassign [split $key ,] channel net
        lassign $::extent($key) low high
        set y [track_y $channel [track_of $channel $net]]
        rect metal1 [expr {$low - 0.25}] [expr {$y - 0.16}] [expr {$high + 0.25}] [expr {$y + 0.16}]
        keep_m1 $net [expr {$low - 0.25}] [expr {$y - 0.16}] [expr {$high + 0.25}] [expr {$y + 0.16}]
    }
}

# Devices
# The generators centre each device with gates contacted top and bottom. The ring centre
# line sits 0.57 um outside the outer diffusion contact and 0.785 um (NMOS) or 0.83 um (PMOS)
# outside the channel edge, which is what the offsets below encode.
proc half {width} { expr {ceil($width / 2.0 / 0.005 - 1e-6) * 0.005} }

proc device {name model w l nf cx cy {options ""}} {
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 1 topc 1 botc 1 {*}$options
    select cell $name
    set definition [instance list celldef $name]
    delete
    set kind [expr {[string match *pfet* $model] ? "p" : "n"}]

    set excess [expr {2 * [half $w] - $w}]
    if {$excess > 0.001} { set ::trim($definition) [list $w $l $excess] }

    box 0 0 0 0
    getcell $definition child 0 0 parent [um $cx] [um $cy]
    identify $name
    set ::dev($name) [list $kind $w $l $nf $cx $cy]
    set ::options($name) $options
}

proc ring_size {kind w l nf} {
    set hw [expr {$nf / 2.0 * ($l + 0.29) + 0.57}]
    set hh [expr {[half $w] + ($kind eq "p" ? 0.83 : 0.785)}]
    list $hw $hh
}

proc strip_x {name k} {
    lassign $::dev($name) kind w l nf cx cy
    expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}
}

# Rows run left to right, and an entry {at X} jumps to an absolute x
set ring_gap 0.6
proc place_row {kind x entries} {
    set edge $x
    foreach entry $entries {
        if {[lindex $entry 0] eq "at"} { set edge [lindex $entry 1]; continue }
        lassign $entry name model w l nf strips gate options
        lassign [ring_size $kind $w $l $nf] hw hh
        set cx [expr {$edge + $hw}]
        device $name $model $w $l $nf $cx $::row_y($kind) $options
        set ::wiring($name) [list $strips $gate]
        set edge [expr {$cx + $hw + $::ring_gap}]
    }
    return $edge
}

# Strips go up to the channel above the row, gates down to the channel below. A ring tie
# sits at the top left corner of each ring, clear of every strip's stub.
proc wire_device {name} {
    lassign $::dev($name) kind w l nf cx cy
    lassign $::wiring($name) strips gate
    set above [expr {$kind eq "n" ? "ch1" : "ch2"}]
    set below [expr {$kind eq "n" ? "ch0" : "ch1"}]
    set tie_net [expr {$kind eq "n" ? "vss" : "vdd"}]

    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {$net eq "-"} continue
        set x [strip_x $name $k]
        set y $cy
        if {[info exists ::strip_rise($name)]} {
            set y [expr {$cy + $::strip_rise($name)}]
            rect li1 [expr {$x - 0.085}] $cy [expr {$x + 0.085}] [expr {$y + 0.115}]
            mcon $x $y
        }
        set top [track_y $above [track_of $above $net]]
        via1 $net $x $y y
        m2_wire $net $x $y $top
        via1 $net $x $top y
        touch_track $above $net $x
    }

    # A short gate's unused top contact is too small on metal1 by itself
    set pad_offset [expr {$kind eq "p" ? 0.32 : 0.275}]
    if {$l < 0.3 && ![string match "*topc 0*" $::options($name)]} {
        set pad_y [expr {$cy + [half $w] + $pad_offset}]
        rect metal1 [expr {$cx - 0.2}] [expr {$pad_y - 0.115}] [expr {$cx + 0.2}] [expr {$pad_y + 0.115}]
        keep_m1 $gate [expr {$cx - 0.2}] [expr {$pad_y - 0.115}] [expr {$cx + 0.2}] [expr {$pad_y + 0.115}]
    }

    # dummies: top gate contact strapped to the left strip on metal1
    if {$gate eq $tie_net} {
        set x [strip_x $name 0]
        set pad_y [expr {$cy + [half $w] + $pad_offset}]
        rect metal1 [expr {$x - 0.13}] [expr {$cy - 0.16}] [expr {$x + 0.3}] [expr {$pad_y + 0.115}]
        keep_m1 $gate [expr {$x - 0.13}] [expr {$cy - 0.16}] [expr {$x + 0.3}] [expr {$pad_y + 0.115}]
        set nf 0
    }

    set gate_y [expr {$cy - [half $w] - $pad_offset}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$cx + ($k - ($nf - 1) / 2.0) * ($l + 0.29)}]
        set bottom [track_y $below [track_of $below $gate]]
        via1 $gate $x $gate_y x
        m2_wire $gate $x $gate_y $bottom
        via1 $gate $x $bottom y
        touch_track $below $gate $x
    }

    lassign [ring_size $kind $w $l $nf] hw hh
    set x [expr {$cx - $hw}]
    set y [expr {$cy + $hh}]

    # Without its top contact the generator's cell is 0.31 um (NMOS) or 0.35 um (PMOS) shorter
    # and still centred, so the channel sits half of that higher and the ring top half of that
    # lower than ring_size gives.
    if {[string match "*topc 0*" $::options($name)]} {
        set y [expr {$y - ($kind eq "p" ? 0.175 : 0.155)}]
    }
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.56}]
    keep_m1 $tie_net [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.56}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    set top [track_y $above [track_of $above $tie_net]]
    via1 $tie_net $x [expr {$y + 0.4}] y
    m2_wire $tie_net $x [expr {$y + 0.4}] $top
    via1 $tie_net $x $top y
    touch_track $above $tie_net $x
}

# Metal1 along the row centre from a strip of one device to a strip of a later one, or on to
# a trunk at x
proc bridge {net first first_strip second second_strip {trunk_x ""}} {
    set cy [lindex $::dev($first) 5]
    set x1 [strip_x $first $first_strip]
    set x2 [expr {$trunk_x eq "" ? [strip_x $second $second_strip] : $trunk_x}]
    rect metal1 [expr {$x1 - 0.13}] [expr {$cy - 0.13}] [expr {$x2 + 0.13}] [expr {$cy + 0.13}]
    keep_m1 $net [expr {$x1 - 0.13}] [expr {$cy - 0.13}] [expr {$x2 + 0.13}] [expr {$cy + 0.13}]
    if {[info exists ::strip_rise($first)]} {
        mcon $x1 $cy
        rect metal1 [expr {$x1 - 0.145}] [expr {$cy - 0.145}] [expr {$x1 + 0.145}] [expr {$cy + 0.145}]
        keep_m1 $net [expr {$x1 - 0.145}] [expr {$cy - 0.145}] [expr {$x1 + 0.145}] [expr {$cy + 0.145}]
    }
    if {$trunk_x ne ""} { via_stack $net $trunk_x $cy }
}

# Vertical metal3 between channels, with via1 and via2 stacked on each track it joins
proc trunk {net x tracks {from_y ""} {to_y ""}} {
    set ys {}
    foreach entry $tracks {
        lassign [split $entry /] channel name
        if {$name eq ""} { set name $net }
        set y [track_y $channel [track_of $channel $name]]
        lappend ys $y
        via_stack $net $x $y
        touch_track $channel $name $x
    }
    set low [expr {min([tcl::mathfunc::min {*}$ys] + 0.1, [expr {$from_y eq "" ? 1e9 : $from_y}])}]
    set high [expr {max([tcl::mathfunc::max {*}$ys] + 0.7, [expr {$to_y eq "" ? -1e9 : $to_y}])}]
    rect metal3 [expr {$x - 0.22}] $low [expr {$x + 0.22}] $high
}

# MIM capacitors: metal3 bottom plate, metal4 top plate. The top plate leaves on metal4 past
# the bottom edge and drops to metal3 through via3 1.5 um below the bottom plate.
set cap_bottom 46.2
proc capacitor {name size cx lead_x} {
    set cy [expr {$::cap_bottom + $size / 2.0 + 0.2}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    select cell $name
    set definition [instance list celldef $name]
    delete
    box 0 0 0 0
    getcell $definition child 0 0 parent [um $cx] [um $cy]
    identify $name
    set via_y [expr {$::cap_bottom - 1.5}]
    rect metal4 [expr {$lead_x - 0.3}] [expr {$via_y - 0.2}] [expr {$lead_x + 0.3}] [expr {$::cap_bottom + 1.5}]
    rect metal3 [expr {$lead_x - 0.22}] [expr {$via_y - 0.2}] [expr {$lead_x + 0.22}] [expr {$via_y + 0.2}]
    rect via3 [expr {$lead_x - 0.16}] [expr {$via_y - 0.16}] [expr {$lead_x + 0.16}] [expr {$via_y + 0.16}]
    return $via_y
}

# Track plan
# ch0 carries the NMOS gates, ch1 the NMOS strips (low tracks) and the PMOS gates (high
# tracks), ch2 the PMOS strips. Cell tracks repeat in each cell's own span. The hold node
# has one track, the lowest in ch0, with a grounded guard track above it, because 2 fF from
# the terminal and a few fF from the bias and J lines moved the extracted doubling by up to
# 9 nA at tt. The PMOS switch's clock takes the lower ch1 track, which makes each clock's two
# gate stubs equally long. The top ch0 track is grounded as well. It screens the tracks below
# from the memory gate and took 0.08 fF off the hold node's coupling to the memory drain.
foreach cell {a b c} {
    array set track [list \
        ch0,g_$cell 0 ch0,vss:guard 1 ch0,nc_$cell 2 ch0,x_$cell 3 \
        ch0,sample_$cell 4 ch0,sample_${cell}_n 5 ch0,vss:shield 6 \
        ch1,x_$cell 1 ch1,term_$cell 2 ch1,nc_$cell 3 \
        ch1,sample_${cell}_n 9 ch1,sample_$cell 10 \
        ch2,term_$cell 3 ch2,nc_$cell 4]
}
array set track {
    ch1,vss 0 ch1,vbp 5 ch1,vbpc 7 ch1,vbp_aux 8
    ch2,vdd 0 ch2,j_a 5 ch2,j_b 6 ch2,j_c 7
    ch0,in1 0 ch0,vbn_cmp 1 ch0,cmp_reset_n 2 ch0,in2 3 ch0,rstd 4 ch0,rstd_b 5 ch0,out2 6
    ch0,y 7 ch0,cmp_reset 8
    ch1,n1 1 ch1,out1 2 ch1,vbp_cmp 3 ch1,in1 4 ch1,in2 5 ch1,rstd 6 ch1,cmp 7 ch1,out2 8
    ch1,y 9 ch1,rstd_b 10 ch1,cmp_reset 11
    ch2,out1 2 ch2,out2 6 ch2,y3 7 ch2,y 8 ch2,c4 9 ch2,cmp 10 ch2,rstd_b 11 ch2,rstd 12
}

# Switched-current cells
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set cell_x(a) 0.0
set cell_x(b) 40.0
set cell_x(c) 135.0
set j_array_x 80.0
set corridor 7.0
set hold_cap 26

foreach cell {a b c} {
    set x0 $cell_x($cell)
    set term term_$cell
    set g g_$cell
    set xn x_$cell
    set nc nc_$cell
    set s sample_$cell
    set sb sample_${cell}_n
    set up [string toupper $cell]

    # The switches have no top gate contact and their strips carry li1 only, over a single
    # contact. The terminal is contacted at the strip's top end and the hold side, through the
    # bridge, below the channel centre. With metal1 on both strips each switch coupled about
    # 0.17 fF from the terminal to the hold node.
    # The switches keep the x at which they were drawn beside the larger cascode and booster,
    # so the hold node's routing and its couplings stay as they were.
    set switch_options {topc 0 viasrc 0 viadrn 0 diffcov 20}
    set strip_rise(${up}_SN) 0.5
    set strip_rise(${up}_SP) 0.5
    place_row n [expr {$x0 + $corridor}] [list \
        [list ${up}_M $nlvt 1.6 12 1 [list vss $xn] $g] \
        [list ${up}_MC $nlvt 4.5 3 1 [list $xn $term] $nc] \
        [list ${up}_BN $nlvt 1 1 1 [list vss $nc] $xn] \
        [list at [expr {$x0 + 35.09}]] \
        [list ${up}_SN $nlvt 0.88 0.15 1 [list $term -] $s $switch_options] \
        [list ${up}_DN $nlvt 0.42 0.15 1 {- -} $sb]]

    # The PMOS switch and its dummy stand over the NMOS pair, so the two clocks' gate stubs
    # pass the hold node trunk alike.
    set switch_edge [expr {[lindex $dev(${up}_SN) 4] - [lindex [ring_size n 0.84 0.15 1] 0]}]
    place_row p [expr {$x0 + $corridor}] [list \
        [list ${up}_JC $pfet 8 1 2 [list j_$cell $term j_$cell] vbpc] \
        [list ${up}_BP $pfet 0.42 20 1 [list vdd $nc] vbp_aux] \
        [list at $switch_edge] \
        [list ${up}_SP $pfet 1.26 0.15 1 [list $term -] $sb $switch_options] \
        [list ${up}_DP $pfet 0.42 0.15 1 {- -} $s]]

    set slot [expr {$x0 + 0.6}]
    trunk $term $slot {ch1 ch2}
    trunk $xn [expr {$slot + 0.8}] {ch0 ch1}
    trunk $nc [expr {$slot + 1.6}] {ch0 ch1 ch2}

    # The clocks' trunks stand in the gap between the booster and the switches, so their
    # tracks never pass under the memory device, whose gate coupled more to the upper clock.
    set clock_x [expr {$x0 + 28.75}]
    trunk $s $clock_x {ch0 ch1}
    trunk $sb [expr {$clock_x + 0.8}] {ch0 ch1}

    # hold capacitor, top plate on the hold node
    # The hold node trunk stands at the cell's right end, beside the switches, and a grounded
    # line on its right ties the capacitor's bottom plate and screens the next cell's terminal
    # trunk.
    set lead_x [expr {$x0 + 38.8}]
    set via_y [capacitor ${up}_CH $hold_cap [expr {$lead_x + 1.47 - $hold_cap / 2.0}] $lead_x]
    trunk vss [expr {$lead_x + 0.8}] {ch0/vss:guard ch0/vss:shield ch1} "" [expr {$cap_bottom + 1.0}]
    touch_track ch0 vss:shield [expr {$x0 + $corridor}]

    # Each switch's hold side runs on metal1 along the row centre, over its dummy, to the
    # trunk, so no hold node stub runs beside the terminal's.
    bridge $g ${up}_SN 1 ${up}_DN 1 $lead_x
    bridge $g ${up}_SP 1 ${up}_DP 1 $lead_x
    trunk $g $lead_x {ch0} "" $via_y
}

# J sources of A, B and C
# Each cell samples and gives out through its own J source, so J mismatch between the cells
# cancels to first order. What is left is second order. A cell whose J is off holds its memory
# at another gate voltage, so A and B sample at different terminal voltages, inject different
# channel charge, and lose different amounts to output resistance when bus_sum takes both to one
# voltage in P3. C's J counts the same way when A and B copy C through bus_x, so C joins the row.
# We draw each source as its two w=1 l=4 units in the row C A B B A C, between dummies, so that
# the three share one centroid and a gradient along the row leaves them equal. Every other pfet
# on vbp is built from the same unit, because the models give a w=1 device 24% more current per
# width than a w=2 one.
set j_devices [list [list JDL $pfet 1 4 1 {vdd vdd} vdd]]
foreach {cell unit} {c 1 a 1 b 1 b 2 a 2 c 2} {
    lappend j_devices [list J[string toupper $cell]$unit $pfet 1 4 1 [list vdd j_$cell] vbp]
}
lappend j_devices [list JDR $pfet 1 4 1 {vdd vdd} vdd]
place_row p $j_array_x $j_devices

# Comparator
# The stages' current sources need no matching, since each stage is zeroed by its own reset and
# no two currents are ever compared. They sit side by side between dummies as whole devices.
# Every net that swings after a decision (out1 aside, which the cascode keeps off the gate) has
# its trunk at the far end, away from in1 and its capacitor.
set cmp_x 175.0
set second [expr {$cmp_x + 34.6}]
set nmos_end [place_row n [expr {$cmp_x + 5.4}] [list \
    [list N1 $nlvt 4 0.5 1 {vss n1} in1] \
    [list N1C $nlvt 4 0.5 1 {n1 out1} vbn_cmp] \
    [list R1N $nfet 0.84 0.15 1 {in1 out1} cmp_reset] \
    [list R1D $nfet 0.55 0.15 1 {in1 in1} cmp_reset_n] \
    [list at [expr {$second + 2.2}]] \
    [list N2 $nlvt 4 0.5 1 {vss out2} in2] \
    [list R2N $nfet 0.84 0.15 1 {in2 out2} rstd] \
    [list R2D $nfet 0.6 0.15 1 {in2 in2} rstd_b] \
    [list DI1N $nfet 0.42 1 1 {vss rstd_b} cmp_reset] \
    [list DI2N $nfet 0.42 1 1 {vss rstd} rstd_b] \
    [list N3A $nfet 0.42 1 1 {vss y} out2] \
    [list N3B $nfet 0.42 0.15 1 {vss y} cmp_reset] \
    [list N4A $nfet 0.42 0.15 1 {vss cmp} y] \
    [list N4B $nfet 0.42 0.15 1 {vss cmp} cmp_reset]]]
set pmos_end [place_row p [expr {$cmp_x + 5.4}] [list \
    [list PDL $pfet 2 4 1 {vdd vdd} vdd] \
    [list P1S $pfet 2 4 1 {vdd out1} vbp_cmp] \
    [list P2S $pfet 2 4 1 {vdd out2} vbp_cmp] \
    [list PDR $pfet 2 4 1 {vdd vdd} vdd] \
    [list at [expr {$second + 3.5}]] \
    [list DI1P $pfet 0.42 1 1 {vdd rstd_b} cmp_reset] \
    [list DI2P $pfet 0.42 1 1 {vdd rstd} rstd_b] \
    [list P3A $pfet 2 0.15 1 {vdd y3} cmp_reset] \
    [list P3B $pfet 2 0.15 1 {y3 y} out2] \
    [list P4A $pfet 1 0.15 1 {vdd c4} cmp_reset] \
    [list P4B $pfet 1 0.15 1 {c4 cmp} y]]]

set slot [expr {$cmp_x + 0.6}]
set far [expr {max($nmos_end, $pmos_end) + 0.6}]
trunk rstd_b $far {ch0 ch1 ch2}
trunk rstd [expr {$far + 0.8}] {ch0 ch1 ch2}
trunk out2 [expr {$far + 1.6}] {ch0 ch1 ch2}
trunk y [expr {$far + 2.4}] {ch0 ch1 ch2}
trunk cmp_reset [expr {$far + 3.2}] {ch0 ch1}
trunk cmp [expr {$far + 4.0}] {ch1 ch2}
trunk vss [expr {$slot + 2.4}] {ch1} 0.0 [expr {$cap_bottom - 2.0}]

# coupling capacitor: bottom plate in1, top plate the comparator input
set lead_x [expr {$slot + 4.0}]
set via_y [capacitor CIN 14 [expr {$lead_x + 6.53}] $lead_x]
trunk in1 [expr {$slot + 3.2}] {ch0 ch1} "" [expr {$cap_bottom + 1.0}]

# vbp_cmp's track runs on under in1's to screen it from out1's
touch_track ch1 vbp_cmp [expr {$slot + 3.2}]
rect metal3 [expr {$lead_x - 0.22}] [expr {$via_y - 1.2}] [expr {$lead_x + 0.22}] [expr {$via_y + 0.2}]
set cmp_node_label [list metal3 $lead_x [expr {$via_y - 0.8}]]

# interstage capacitor: bottom plate in2, top plate out1
set lead_x [expr {$second + 1.4}]
set via_y [capacitor C2 5 [expr {$lead_x + 1.53}] $lead_x]
trunk in2 [expr {$second + 0.6}] {ch0 ch1} "" [expr {$cap_bottom + 1.0}]
trunk out1 $lead_x {ch1 ch2} "" $via_y

foreach name [array names dev] { wire_device $name }

# guard tracks cover their cell's hold node track
foreach cell {a b c} {
    foreach {channel guard} {ch0 vss:guard} {
        lassign $extent($channel,g_$cell) low high
        touch_track $channel $guard [expr {$low}]
        touch_track $channel $guard [expr {$high + 0.3}]
    }
}

# The generator centres the channel, so a width that is an odd number of 5 nm steps comes out
# 5 nm wide. We take a 5 nm sliver off the channel's top edge of such a device once every device
# is placed, since a later call of the generator redraws its cell.
foreach definition [array names trim] {
    lassign $trim($definition) w l excess
    set top [half $w]
    set reach [expr {$l / 2.0 + 0.3}]
    load $definition
    box [um -$reach] [um [expr {$top - $excess}]] [um $reach] [um $top]
    erase ndiff,nmos,nmoslvt
    box [um [expr {-$l / 2.0}]] [um [expr {$top - $excess}]] [um [expr {$l / 2.0}]] [um $top]
    paint poly
}
load nanoamp_core
draw_tracks

# PMOS rings share one n-well
rect nwell 5.0 [expr {$row_y(p) - 5.2}] $pmos_end [expr {$row_y(p) + 5.2}]

# Shapes of different nets must keep 0.14 um apart on metal1 and metal2
proc check_spacing {shapes layer} {
    set count [llength $shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net ax1 ay1 ax2 ay2
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            lassign [lindex $shapes $k] other bx1 by1 bx2 by2
            if {$net eq $other} continue
            if {$ax1 < $bx2 + 0.14 && $bx1 < $ax2 + 0.14 && $ay1 < $by2 + 0.14 && $by1 < $ay2 + 0.14} {
                puts "SPACING $layer: $net ($ax1 $ay1 $ax2 $ay2) and $other ($bx1 $by1 $bx2 $by2)"
                incr ::spacing_faults
            }
        }
    }
}
set spacing_faults 0
check_spacing $m2_shapes metal2
check_spacing $m1_shapes metal1
if {$spacing_faults} { puts "layout: $spacing_faults spacing faults"; exit 1 }

# Port labels, in the schematic's order
proc port_label {name index layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name center $layer
    port make $index
}

proc track_label {name index channel} {
    lassign $::extent($channel,$name) low high
    port_label $name $index metal1 [expr {$low + 0.1}] [track_y $channel [track_of $channel $name]]
}

set ports {
    term_a ch1 term_b ch1 term_c ch1 sample_a ch0 sample_a_n ch0 sample_b ch0 sample_b_n ch0
    sample_c ch0 sample_c_n ch0 cmp_node metal3 cmp_reset ch0 cmp_reset_n ch0 cmp ch1 vbp ch1
    vbpc ch1 vbp_aux ch1 vbn_cmp ch0 vbp_cmp ch1 vdd ch2 vss ch1
}
set index 0
foreach {name channel} $ports {
    incr index
    if {$channel eq "metal3"} {
        port_label $name $index {*}$cmp_node_label
    } else {
        track_label $name $index $channel
    }
}

# Write
select top cell

gds write $out_dir/nanoamp_core.gds
quit -noprompt
