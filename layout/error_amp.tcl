# Error amplifier layout

# Miller capacitor units, the same as Xcomp1..N in circuits/error_amp.sp
set comp_units 6
set comp_side 17.5

# Snaked rppd of Xres_ref (545 um extracted)
set ref_fingers 16
set ref_finger_l 33.59

# Rows and routing channels (um)
set x0 19.5
set y_nmos 3.5
set y_pair 17.0
set y_pmos 30.6
set cn [dict create g 6.0 a 6.8 pb 7.6 out 8.4 n1 9.2 nd 10.0 kick 10.8]
set cp [dict create inp 23.0 inn 23.8 tail 24.6 a 25.4 pb 26.2 out 27.0]

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc strip {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

proc track {y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $h}]
}

# Run metal2 from a terminal to its channel track and drop a via there
proc to_track {x y_from y_track} {
    strip $x $y_from $y_track
    via via2 $x $y_track
}

# Join two tracks of one net with metal4
proc jumper {x y1 y2} {
    rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via via3 $x $y1
    via via3 $x $y2
}

# Stack vias from metal(first) up to metal(last + 1), with pads between
proc stack {x y first last} {
    for {set n $first} {$n <= $last} {incr n} {
        via via$n $x $y
    }
    for {set n [expr {$first + 1}]} {$n <= $last} {incr n} {
        via metal$n $x $y 0.42
    }
}

proc mos {type w l nf} {
    return [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf conn_gates 1 viagate 0]
}

proc place {cell x y name} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# Centre of source/drain strip i of a device with nf fingers
proc sd {x l nf i} {
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# Centre of gate finger f
proc gate {x l nf f} {
    return [expr {$x + ($f - ($nf - 1) / 2.0) * ($l + 0.38)}]
}

load error_amp
box 0 0 0 0

# Generate the devices
puts "error_amp: generating devices"
set p_wide [mos sg13_lv_pmos 5 2 53]
set p_tail [mos sg13_lv_pmos 5 2 7]
set p_diode [mos sg13_lv_pmos 5 2 2]
set p_src [mos sg13_lv_pmos 2.6 2 1]
set p_pull [mos sg13_lv_pmos 0.3 80 1]
set p_pair [mos sg13_lv_pmos 10 2.5 1]
set n_load [mos sg13_lv_nmos 2.8 9 1]
set n_drive [mos sg13_lv_nmos 3 2 4]
set n_follow [mos sg13_lv_nmos 2.5 2 4]
set n_short [mos sg13_lv_nmos 1 1 1]
set n_ref [mos sg13_lv_nmos 1 24 1]
# The resistors get no guard ring, because extblock.py would cover the ring's
# contacts and Rppd.c would then fail on them. Their bodies reach vss through
# the substrate.
set r_ref [magic::gencell_makecell sg13g2::rppd w 0.5 l $ref_finger_l nx $ref_fingers snake 1 bar 0 guard 0]
set r_zero [magic::gencell_makecell sg13g2::rppd w 1 l 25 nx 1 bar 0 guard 0]
set c_bias [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10]
set c_unit [magic::gencell_makecell sg13g2::cap_cmim w $comp_side l $comp_side]

# Close the poly gap at the last finger of the snake
# The generator leaves 0.13 um of bare oxide between the last finger and its
# contact head, and the resistor then extracts as another device.
load $r_ref
set head_x [expr {($ref_fingers - 1) * 0.49}]
set head_y [expr {-$ref_finger_l / 2.0 - 0.165}]
rect poly [expr {$head_x - 0.25}] [expr {$head_y + 0.15}] [expr {$head_x + 0.25}] [expr {$head_y + 0.28}]
load error_amp

# Place the upper pMOS row, all gates on pb
puts "error_amp: placing devices"
set x_src [expr {$x0 + 2.5}]
set x_diode [expr {$x0 + 8.0}]
set x_tail [expr {$x0 + 21.2}]
set x_wide [expr {$x0 + 95.1}]
set y_src [expr {$y_pmos + 1.2}]
place $p_src $x_src $y_src Xref_src
place $p_diode $x_diode $y_pmos Xbias_diode
place $p_tail $x_tail $y_pmos Xtail
place $p_wide $x_wide $y_pmos Xsource

# Place the input pair in ABBAABBA order between two end dummies
# The dummies take the well-proximity shift of the row ends. Xkick_pull is
# placed 8 um clear of the right dummy, where its gate line to vss drops over
# the gate of Xref and misses the strips of the nMOS row.
set pair_order {dummy pos neg neg pos pos neg neg pos dummy}
set pair_units {}
set count [dict create pos 0 neg 0 dummy 0]
for {set k 0} {$k < [llength $pair_order]} {incr k} {
    set side [lindex $pair_order $k]
    dict incr count $side
    set x_unit($k) [expr {$x0 + 1.91 + 4.76 * $k}]
    if {$side eq "dummy"} {
        place $p_pair $x_unit($k) $y_pair Xin_dummy[dict get $count $side]
    } else {
        place $p_pair $x_unit($k) $y_pair Xin_${side}[dict get $count $side]
        lappend pair_units $k
    }
}
set pair_first [lindex $pair_units 0]
set pair_last [lindex $pair_units end]
set x_pull [expr {$x0 + 95.0}]
place $p_pull $x_pull $y_pair Xkick_pull

# Place the nMOS row, the mirror load in ABBA order between two end dummies
set load_order {dummy diode out out diode dummy}
set load_units {}
set count [dict create diode 0 out 0 dummy 0]
for {set k 0} {$k < [llength $load_order]} {incr k} {
    set side [lindex $load_order $k]
    dict incr count $side
    set x_load($k) [expr {$x0 + 6.72 + 10.8 * $k}]
    place $n_load $x_load($k) $y_nmos Xload_${side}[dict get $count $side]
    if {$side ne "dummy"} {
        lappend load_units $k
    }
}
set load_first [lindex $load_units 0]
set load_last [lindex $load_units end]
set x_drive [expr {$x0 + 71.45}]
set x_follow [expr {$x0 + 82.25}]
set x_kick [expr {$x0 + 88.98}]
set x_sense [expr {$x0 + 91.64}]
set x_ref [expr {$x0 + 105.8}]
place $n_drive $x_drive $y_nmos Xdrive
place $n_follow $x_follow $y_nmos Xfollow
place $n_short $x_kick $y_nmos Xkick
place $n_short $x_sense $y_nmos Xkick_sense
place $n_ref $x_ref $y_nmos Xref

# Place the resistors and capacitors
set x_snake 7.8
set y_snake 18.6
place $r_ref $x_snake $y_snake Xres_ref
set x_right [expr {$x0 + 160.5}]
set x_cbias [expr {$x_right + 7.0}]
set y_cbias 17.6
place $c_bias $x_cbias $y_cbias Xcomp_bias
set x_zero [expr {$x_right + 15.0}]
set y_zero [expr {[dict get $cn out] + 12.78}]
place $r_zero $x_zero $y_zero Xres_zero
set comp_pitch [expr {$comp_side + 1.2}]
set comp_columns [expr {int(ceil(sqrt($comp_units)))}]
set x_array [expr {$x_right + 22.0}]
for {set k 0} {$k < $comp_units} {incr k} {
    set column [expr {$k % $comp_columns}]
    set row [expr {$k / $comp_columns}]
    place $c_unit [expr {$x_array + $comp_pitch * ($column + 0.5)}] \
        [expr {$comp_pitch * ($row + 0.5)}] Xcomp[expr {$k + 1}]
}
set comp_rows [expr {($comp_units + $comp_columns - 1) / $comp_columns}]
set x_array_end [expr {$x_array + $comp_pitch * $comp_columns}]
set y_array_end [expr {$comp_pitch * $comp_rows}]

# Draw the n-well and its tie under the vdd rail
# The well reaches 3.2 um below the input pair, so that no pair unit sees a
# well edge closer than 3 um.
puts "error_amp: drawing wells, rails and wires"
set x_well_end [expr {$x_wide + 63.5}]
rect nwell [expr {$x0 - 0.8}] 8.8 $x_well_end 35.5
rect nsubdiff [expr {$x0 - 0.3}] 34.45 [expr {$x_well_end - 0.5}] 34.95
rect nsc [expr {$x0 - 0.2}] 34.62 [expr {$x_well_end - 0.6}] 34.78
rect metal1 [expr {$x0 - 0.5}] 34.2 [expr {$x_well_end - 0.3}] 35.2
rect metal2 [expr {$x0 - 0.5}] 34.2 [expr {$x_well_end - 0.3}] 35.2
rect via1 [expr {$x0 - 0.3}] 34.55 [expr {$x_well_end - 0.5}] 34.85

# Draw the vss rail over a substrate tie
set x_rail_end [expr {$x_right + 3.5}]
rect psubdiff [expr {$x0 - 0.3}] 0.25 [expr {$x_rail_end - 0.2}] 0.75
rect psc [expr {$x0 - 0.2}] 0.42 [expr {$x_rail_end - 0.3}] 0.58
rect metal1 [expr {$x0 - 0.5}] 0.0 $x_rail_end 1.0
rect metal2 [expr {$x_snake + 7.0}] 0.0 $x_rail_end 1.0
rect via1 [expr {$x0 - 0.3}] 0.35 [expr {$x_rail_end - 0.2}] 0.65

# Wire the upper pMOS row
set y_top [expr {$y_pmos + 2.47}]
set y_bottom [expr {$y_pmos - 2.47}]
set y_bar [expr {$y_pmos + 2.72}]
rect metal1 [expr {$x_src - 0.94}] [expr {$y_bar - 0.105}] [sd $x_wide 2 53 53] [expr {$y_bar + 0.105}]
strip [sd $x_src 2 1 1] $y_top 34.2
to_track [sd $x_src 2 1 0] [expr {$y_src - 1.27}] [dict get $cp a]
foreach i {0 2} {
    set x [sd $x_diode 2 2 $i]
    to_track $x $y_bottom [dict get $cp pb]
    rect metal1 [expr {$x - 0.15}] [expr {$y_pmos - 2.7}] [expr {$x + 0.15}] [expr {$y_pmos - 2.4}]
}
strip [sd $x_diode 2 2 1] $y_top 34.2
for {set i 0} {$i <= 7} {incr i} {
    if {$i % 2 == 0} {
        to_track [sd $x_tail 2 7 $i] $y_bottom [dict get $cp tail]
    } else {
        strip [sd $x_tail 2 7 $i] $y_top 34.2
    }
}
for {set i 0} {$i <= 53} {incr i} {
    if {$i % 2 == 0} {
        to_track [sd $x_wide 2 53 $i] $y_bottom [dict get $cp out]
    } else {
        strip [sd $x_wide 2 53 $i] $y_top 34.2
    }
}

# Wire the input pair
set y_pair_top [expr {$y_pair + 4.97}]
set y_pair_bottom [expr {$y_pair - 4.97}]
set y_pair_bar [expr {$y_pair + 5.22}]
foreach k $pair_units {
    set x $x_unit($k)
    to_track [expr {$x + 1.44}] $y_pair_top [dict get $cp tail]
    via via1 $x $y_pair_bar
    if {[lindex $pair_order $k] eq "pos"} {
        to_track $x $y_pair_bar [dict get $cp inp]
        to_track [expr {$x - 1.44}] $y_pair_bottom [dict get $cn n1]
    } else {
        to_track $x $y_pair_bar [dict get $cp inn]
        to_track [expr {$x - 1.44}] $y_pair_bottom [dict get $cn nd]
    }
}

# Tie the bottom of the n-well as well
# The input pair lies more than 20 um from the tie under the vdd rail (LU.a).
# The pull-up's source line carries vdd down to this tie.
set x_pull_source [sd $x_pull 80 1 1]
rect nsubdiff [expr {$x0 - 0.3}] 10.75 [expr {$x_pull_source + 0.6}] 11.25
rect nsc [expr {$x0 - 0.2}] 10.92 [expr {$x_pull_source + 0.5}] 11.08
rect metal1 [expr {$x0 - 0.3}] 10.85 [expr {$x_pull_source + 0.6}] 11.15
via via1 $x_pull_source 11.0

# Short the pair dummies to the tie, gate, drain and source
foreach k [lsearch -all $pair_order dummy] {
    set x $x_unit($k)
    via via1 $x $y_pair_bar
    strip $x $y_pair_bar 11.0
    via via1 $x 11.0
    foreach dx {-1.44 1.44} {
        strip [expr {$x + $dx}] $y_pair_bottom 11.0
        via via1 [expr {$x + $dx}] 11.0
    }
}

# Wire the pull-up, source to vdd and gate to vss
to_track [sd $x_pull 80 1 0] $y_pair [dict get $cn kick]
strip $x_pull_source 11.0 34.2
rect metal1 [expr {[sd $x_pull 80 1 0] - 0.45}] [expr {$y_pair - 0.105}] [expr {[sd $x_pull 80 1 0] + 0.15}] [expr {$y_pair + 0.105}]
rect metal1 [expr {$x_pull_source - 0.15}] [expr {$y_pair - 0.105}] [expr {$x_pull_source + 0.45}] [expr {$y_pair + 0.105}]
set y_pull_bar [expr {$y_pair + 0.37}]
via via1 $x_pull $y_pull_bar
strip $x_pull $y_pull_bar 0.5

# Wire the mirror load, gates joined along the row
set y_load_bar [expr {$y_nmos + 1.62}]
rect metal1 [expr {$x_load($load_first) - 4.44}] [expr {$y_load_bar - 0.105}] [expr {$x_load($load_last) + 4.44}] [expr {$y_load_bar + 0.105}]
via via1 $x_load($load_first) $y_load_bar
to_track $x_load($load_first) $y_load_bar [dict get $cn nd]
foreach k $load_units {
    set x $x_load($k)
    strip [expr {$x + 4.69}] [expr {$y_nmos - 1.37}] 0.5
    if {[lindex $load_order $k] eq "diode"} {
        to_track [expr {$x - 4.69}] [expr {$y_nmos + 1.37}] [dict get $cn nd]
    } else {
        to_track [expr {$x - 4.69}] [expr {$y_nmos + 1.37}] [dict get $cn n1]
    }
}

# Short the load dummies to the vss rail
foreach k [lsearch -all $load_order dummy] {
    set x $x_load($k)
    via via1 $x $y_load_bar
    strip $x $y_load_bar 0.5
    strip [expr {$x - 4.69}] [expr {$y_nmos - 1.37}] 0.5
    strip [expr {$x + 4.69}] [expr {$y_nmos - 1.37}] 0.5
}

# Wire the output driver and the bias core devices
for {set i 0} {$i <= 4} {incr i} {
    if {$i % 2 == 0} {
        to_track [sd $x_drive 2 4 $i] [expr {$y_nmos + 1.47}] [dict get $cn out]
        to_track [sd $x_follow 2 4 $i] [expr {$y_nmos + 1.22}] [dict get $cn pb]
    } else {
        strip [sd $x_drive 2 4 $i] [expr {$y_nmos - 1.47}] 0.5
        to_track [sd $x_follow 2 4 $i] [expr {$y_nmos + 1.22}] [dict get $cn g]
    }
}
set y_drive_bar [expr {$y_nmos + 1.72}]
via via1 [gate $x_drive 2 4 0] $y_drive_bar
to_track [gate $x_drive 2 4 0] $y_drive_bar [dict get $cn n1]
set y_follow_bar [expr {$y_nmos + 1.47}]
via via1 [gate $x_follow 2 4 0] $y_follow_bar
to_track [gate $x_follow 2 4 0] $y_follow_bar [dict get $cn a]

set y_short_top [expr {$y_nmos + 0.47}]
set y_short_bar [expr {$y_nmos + 0.72}]
to_track [sd $x_kick 1 1 0] $y_short_top [dict get $cn pb]
to_track [sd $x_kick 1 1 1] $y_short_top [dict get $cn g]
via via1 $x_kick $y_short_bar
to_track $x_kick $y_short_bar [dict get $cn kick]
to_track [sd $x_sense 1 1 0] $y_short_top [dict get $cn kick]
strip [sd $x_sense 1 1 1] [expr {$y_nmos - 0.47}] 0.5
via via1 $x_sense $y_short_bar
to_track $x_sense $y_short_bar [dict get $cn g]
to_track [sd $x_ref 24 1 0] $y_short_top [dict get $cn a]
strip [sd $x_ref 24 1 1] [expr {$y_nmos - 0.47}] 0.5
via via1 $x_ref $y_short_bar
to_track $x_ref $y_short_bar [dict get $cn g]

# Wire the reference resistor
set x_r1 [expr {$x_snake - ($ref_fingers - 1) * 0.49}]
set x_r2 [expr {$x_snake + ($ref_fingers - 1) * 0.49}]
set y_head [expr {$y_snake - $ref_finger_l / 2.0 - 0.165}]
to_track $x_r1 $y_head [dict get $cn g]
strip $x_r2 $y_head 0.5

# Join the pb, a and out tracks of the two channels
# The out jumper carries the whole of Xsource's current, so it is drawn
# 0.8 um wide with two Via3 cuts at each end.
set x_pb_jumper [expr {$x0 + 83.6}]
set x_a_jumper [expr {$x0 + 96.6}]
set x_out_jumper [expr {$x0 + 105.0}]
jumper $x_pb_jumper [dict get $cn pb] [dict get $cp pb]
jumper $x_a_jumper [dict get $cn a] [dict get $cp a]
rect metal4 [expr {$x_out_jumper - 0.4}] [expr {[dict get $cn out] - 0.15}] [expr {$x_out_jumper + 0.4}] [expr {[dict get $cp out] + 0.15}]
foreach dx {-0.25 0.25} {
    via via3 [expr {$x_out_jumper + $dx}] [dict get $cn out]
    via via3 [expr {$x_out_jumper + $dx}] [dict get $cp out]
}

# Wire the Miller capacitor's top plate (n1) through TopMetal1
# The via stack sits beside the array, because TopVia1 must keep 1.12 um from
# the MIM contact and Via4 0.81 um from the MIM.
set x_top_via [expr {$x_array - 2.7}]
set y_n1 [dict get $cn n1]
set y_top_via [expr {$comp_pitch / 2.0}]
stack $x_top_via $y_n1 3 3
rect metal4 [expr {$x_top_via - 0.21}] [expr {min($y_n1, $y_top_via) - 0.21}] [expr {$x_top_via + 0.21}] [expr {max($y_n1, $y_top_via) + 0.21}]
via via4 $x_top_via $y_top_via
rect metal5 [expr {$x_top_via - 0.41}] [expr {$y_top_via - 0.41}] [expr {$x_top_via + 0.41}] [expr {$y_top_via + 0.41}]
via via5 $x_top_via $y_top_via 0.62
rect metal6 [expr {$x_top_via - 0.82}] [expr {$y_top_via - 0.82}] [expr {$x_array + 1.5}] [expr {$y_top_via + 0.82}]
rect metal6 [expr {$x_array + 0.8}] 0.8 [expr {$x_array_end - 0.8}] [expr {$y_array_end - 0.8}]
rect metal5 $x_array 0 $x_array_end $y_array_end

# Join Xres_zero to the bottom plate (nz) and to out
set y_nz [expr {$y_zero + 12.78}]
set y_nz_join [expr {min($y_nz, $y_array_end - 1.0)}]
stack $x_zero $y_nz 2 4
rect metal5 [expr {$x_zero - 0.3}] [expr {$y_nz - 0.3}] [expr {$x_array - 1.0}] [expr {$y_nz + 0.3}]
rect metal5 [expr {$x_array - 1.6}] [expr {$y_nz_join - 0.3}] [expr {$x_array - 1.0}] [expr {$y_nz + 0.3}]
rect metal5 [expr {$x_array - 1.6}] [expr {$y_nz_join - 0.3}] [expr {$x_array + 0.1}] [expr {$y_nz_join + 0.3}]
via via2 $x_zero [dict get $cn out]

# Wire Xcomp_bias, top plate to a and bottom plate to vss
set y_a_via [expr {$y_cbias - 7.4}]
via via3 $x_cbias [dict get $cn a]
rect metal4 [expr {$x_cbias - 0.15}] [dict get $cn a] [expr {$x_cbias + 0.15}] $y_a_via
via via4 $x_cbias $y_a_via
rect metal5 [expr {$x_cbias - 0.41}] [expr {$y_a_via - 0.41}] [expr {$x_cbias + 0.41}] [expr {$y_a_via + 0.41}]
via via5 $x_cbias $y_a_via 0.62
rect metal6 [expr {$x_cbias - 0.82}] [expr {$y_a_via - 0.7}] [expr {$x_cbias + 0.82}] [expr {$y_cbias - 4.0}]

set x_bias_tab [expr {$x_cbias - 4.5}]
rect metal5 [expr {$x_bias_tab - 0.5}] [expr {$y_cbias - 7.0}] [expr {$x_bias_tab + 0.5}] [expr {$y_cbias - 5.5}]
via via4 $x_bias_tab [expr {$y_cbias - 6.6}]
rect metal4 [expr {$x_bias_tab - 0.15}] 0.5 [expr {$x_bias_tab + 0.15}] [expr {$y_cbias - 6.6}]
stack $x_bias_tab 0.5 2 3

# Collect the nd drains of the load and the pair
set nd_taps {}
foreach k $load_units {
    if {[lindex $load_order $k] eq "diode"} {
        lappend nd_taps [expr {$x_load($k) - 4.69}]
    }
}
foreach k $pair_units {
    if {[lindex $pair_order $k] eq "neg"} {
        lappend nd_taps [expr {$x_unit($k) - 1.44}]
    }
}
set nd_taps [lsort -real $nd_taps]

# Run the channel tracks, out at 0.5 um for the output current
foreach {net x1 x2} [list \
    g $x_r1 $x_ref \
    a [gate $x_follow 2 4 0] $x_cbias \
    pb [sd $x_follow 2 4 0] [sd $x_kick 1 1 0] \
    n1 [expr {$x_unit($pair_first) - 1.44}] $x_top_via \
    nd [lindex $nd_taps 0] [lindex $nd_taps end] \
    kick [sd $x_pull 80 1 0] [sd $x_sense 1 1 0]] {
    track [dict get $cn $net] $x1 $x2
}
track [dict get $cn out] [sd $x_drive 2 4 0] $x_zero 0.5
foreach {net x1 x2} [list \
    inp [expr {$x_unit($pair_first) - 1.0}] $x_unit($pair_last) \
    inn [expr {$x_unit([expr {$pair_first + 1}]) - 1.0}] $x_unit([expr {$pair_last - 1}]) \
    tail [expr {$x_unit($pair_first) + 1.44}] [expr {$x_unit($pair_last) + 1.44}] \
    a [sd $x_src 2 1 0] $x_a_jumper \
    pb [sd $x_diode 2 2 0] $x_pb_jumper] {
    track [dict get $cp $net] $x1 $x2
}
track [dict get $cp out] [sd $x_wide 2 53 0] [sd $x_wide 2 53 52] 0.5

# Label the ports
set ports [list \
    vdd metal1 [expr {$x0 + 1.0}] 34.3 \
    vss metal1 [expr {$x0 + 1.0}] 0.15 \
    inp metal3 [expr {$x_unit($pair_first) - 0.9}] [dict get $cp inp] \
    inn metal3 [expr {$x_unit([expr {$pair_first + 1}]) - 0.9}] [dict get $cp inn] \
    out metal3 [expr {[sd $x_drive 2 4 0] + 0.6}] [dict get $cn out]]
set index 1
foreach {name layer x y} $ports {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
    incr index
}

select top cell
units microns
puts "error_amp: cell bounding box [box values] um, writing error_amp.gds"
gds write error_amp.gds
quit -noprompt
