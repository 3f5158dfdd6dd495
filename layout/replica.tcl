# Replica transconductor

load replica

# Make a device and place its origin at x, y
# The box goes to the origin first, because the bent rsil is drawn around it.
proc place {name device x y args} {
    box 0 0 0 0
    set cell [magic::gencell_makecell sg13g2::$device {*}$args]
    units microns
    box $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

# Place a MOS device by its first contact and the diffusion edge on its gate side
proc mos {name model first edge w l nf side} {
    global device
    set pitch [expr {$l + 0.38}]
    if {$side eq "top"} {
        set bottom [expr {$edge - $w}]
        set y [expr {$edge - $w / 2.0 + 0.095}]
        set gates {topc 1 botc 0}
    } else {
        set bottom $edge
        set y [expr {$edge + $w / 2.0 - 0.095}]
        set gates {topc 0 botc 1}
    }
    place $name $model [expr {$first + $nf * $pitch / 2.0}] $y w $w l $l nf $nf {*}$gates \
        conn_gates [expr {$nf > 1}] viasrc 0 viadrn 0 viagate 0
    set device($name) [list $first $pitch $bottom [expr {$bottom + $w}] $side]
}

# Give the x of a contact and the y of the gate line of a placed device
proc contact {name i} {
    global device
    lassign $device($name) first pitch
    return [expr {$first + $i * $pitch}]
}
proc gate_line {name} {
    global device
    lassign $device($name) first pitch bottom top side
    if {$side eq "top"} {return [expr {$top + 0.22}]}
    return [expr {$bottom - 0.22}]
}

# Paint one layer over a box, or along a line of a given width
proc wire {layer x1 y1 x2 y2} {
    set grid {v {expr {round($v * 200) / 200.0}}}
    box [apply $grid [expr {min($x1, $x2)}]] [apply $grid [expr {min($y1, $y2)}]] \
        [apply $grid [expr {max($x1, $x2)}]] [apply $grid [expr {max($y1, $y2)}]]
    paint $layer
}
proc hline {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    wire $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}
proc vline {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    wire $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

# Drop a via1, a via2, or both stacked, with their metal pads
# A stack gets a larger metal2 pad, because a lone 0.3 um square is under the metal2 minimum area.
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    wire $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via {x y} {
    square metal1 $x $y 0.3
    square metal2 $x $y 0.3
    square via1 $x $y 0.2
}
proc via2 {x y} {
    square metal2 $x $y 0.3
    square metal3 $x $y 0.3
    square via2 $x $y 0.2
}
proc stack {x y} {
    via $x $y
    via2 $x $y
    square metal2 $x $y 0.4
}

# Drop an array of cuts with the metal pads on both sides
# Magic fits n cuts of 0.19 um at 0.22 um spacing into 0.41 n - 0.2 um.
proc cuts {kind x y columns rows} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $kind]
    set half_x [expr {(0.41 * $columns - 0.19) / 2.0}]
    set half_y [expr {(0.41 * $rows - 0.19) / 2.0}]
    foreach layer $metals {
        wire $layer [expr {$x - $half_x - 0.05}] [expr {$y - $half_y - 0.05}] \
            [expr {$x + $half_x + 0.05}] [expr {$y + $half_y + 0.05}]
    }
    wire $kind [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Drop via1 on the listed contacts at y and join them, and any extra x, with a metal2 strap
proc strap {name contacts y args} {
    set xs $args
    foreach i $contacts {
        via [contact $name $i] $y
        lappend xs [contact $name $i]
    }
    set xs [lsort -real $xs]
    hline metal2 [lindex $xs 0] [lindex $xs end] $y
}

# Join the listed contacts with a 1 um metal2 strap, two cuts on each, reaching out to any extra x
proc bar {name contacts y args} {
    set xs $args
    foreach i $contacts {
        cuts via1 [contact $name $i] $y 1 2
        lappend xs [contact $name $i]
    }
    set xs [lsort -real $xs]
    wire metal2 [expr {[lindex $xs 0] - 0.5}] [expr {$y - 0.5}] [expr {[lindex $xs end] + 0.5}] [expr {$y + 0.5}]
}

# Run the metal1 strips of the listed contacts out to y
proc run {name contacts y} {
    global device
    lassign $device($name) first pitch bottom top
    foreach i $contacts {
        set x [contact $name $i]
        if {$y < $bottom} {
            wire metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$bottom + 0.1}]
        } else {
            wire metal1 [expr {$x - 0.13}] [expr {$top - 0.1}] [expr {$x + 0.13}] $y
        }
    }
}

# Raise a metal1 stub off the gate line at x and drop a via1 on it, returning its y
proc gate_via {name x} {
    global device
    set y [gate_line $name]
    if {[lindex $device($name) 4] eq "top"} {
        wire metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.53}]
        set y [expr {$y + 0.38}]
    } else {
        wire metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y - 0.53}]
        set y [expr {$y - 0.38}]
    }
    via $x $y
    return $y
}

# Give the contact numbers from first to last in steps
proc span {first last {step 2}} {
    set list {}
    for {set i $first} {$i <= $last} {incr i $step} {lappend list $i}
    return $list
}

# Abut a shorted dummy finger at x to a strip whose gates face side, and tie it to the rail at rail_y
# Its gate contact faces the rail, so one metal1 block joins gate, source and drain.
proc dummy {name model x edge w l side rail_y} {
    if {$side eq "top"} {
        mos $name $model $x [expr {$edge - $w}] $w $l 1 bottom
        set from [expr {$edge - $w + 0.1}]
    } else {
        mos $name $model $x [expr {$edge + $w}] $w $l 1 top
        set from [expr {$edge + $w - 0.1}]
    }
    wire metal1 [expr {$x - 0.13}] $from [expr {$x + $l + 0.38 + 0.13}] $rail_y
}

# Draw a metal1 rail strapped with metal2, with via1 pairs every 3 um
proc rail {x1 x2 y width} {
    set half [expr {$width / 2.0}]
    foreach layer {metal1 metal2} {
        wire $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + 3.0}]} {
        cuts via1 $x $y 2 2
    }
}

# Rows, rails and tracks (y)
set pad_y 64.9
set array_y [expr {$pad_y + 31.615}]
set link_track {T0 63.4 T1 62.0 T2 60.6 Tr 59.2}
set head_cut_y 63.85
set tap_y 63.45
set sink_track 61.0
set ga_feed_y 59.5
set feed_y 58.1
set vss_upper 57.2
set bus_ga 56.25
set bus_vc 55.55
set bus_gb 54.85
set nmos_top 53.9
set strap_a 53.4
set strap_b 52.51
set strap_c 51.62
set strap_ni 52.9
set strap_gb 51.1
set vss_lower 48.25
set sink_bottom 42.4
set jog_db 46.5
set jog_vbp 45.5
set track_nj 40.9
set track_k2 40.3
set track_vcasa 39.7
set cascode_top 38.2
set cap_top 36.4
set rz_y 41.0
set cascode_drain 37.2
set cascode_source 35.2
set load_top 31.4
set load_drain 30.4
set strip_xb 23.4
set rail_high 20.75
set rail_low 16.7
set xpa_bottom 9.845
set xpa_drain 11.0
set xsa_track 7.5
set xpac_source 5.2
set xpac_drain 3.0
set xpac_bottom 2.095

# Columns of the metal3 drops and the supply star (x)
set drop_vdd 50.0
set rz_x 56.0
set star 71.52
set drop_vcasp 103.81
set drop_vbp 120.0
set drop_k2 126.0
set drop_vcasa 131.0
set drop_ni 136.0
set drop_gb 150.0
set drop_c 156.0
set drop_b 157.2
set drop_da 190.0

# Place the rsil array: sense A and B around two inner dummies, the step string, a dummy at each end
# The slots of sense A and of sense B both add up to 59, so the two strings share one centroid.
# Per-finger l is set so that the extracted length of six bent fingers is 380 um.
set rsil_order {XRD1 XRA7 XRA6 XRB7 XRB6 XRB5 XRD3 XRB4 XRA5 XRB3 XRA4 XRA3 XRD4 XRA2 XRA1 XRB2
    XRB1 XRS1 XRS2 XRS3 XRS4 XRS5 XRS6 XRS7 XRS8 XRD2}
for {set k 0} {$k < 26} {incr k} {
    set x [expr {4.5 + 7.5 * $k}]
    set left($k) [expr {$x - 2.95}]
    set right($k) [expr {$x + 2.95}]
    place [lindex $rsil_order $k] rsil $x $array_y w 1 l 63.18 nx 6 snake 1 guard 0 bar 0 vias 0
}

# Close the poly gap under each right-hand head, which the bent rsil leaves open
for {set k 0} {$k < 26} {incr k} {
    wire poly [expr {$right($k) - 0.5}] [expr {$array_y - 31.47}] [expr {$right($k) + 0.5}] [expr {$array_y - 31.41}]
}

# Join neighbouring sense units head to head in metal1
foreach k {1 10 13 3 4 15} {
    wire metal1 [expr {$right($k) - 0.48}] [expr {$pad_y - 0.6}] [expr {$left([expr {$k + 1}]) + 0.48}] [expr {$pad_y + 0.08}]
}

# Join the far sense units over metal2 tracks, from the right head of one to the left head of the other
# Each string has one link of six pitches on T0 and one of two pitches on each of T1 and T2,
# so both strings carry the same metal, length and cuts.
set far_links {2 8 T0  8 10 T1  11 13 T2  5 7 T1  7 9 T2  9 15 T0}
foreach {from to track} $far_links {
    set y [dict get $link_track $track]
    foreach x [list $right($from) $left($to)] {
        wire metal1 [expr {$x - 0.48}] [expr {$y - 0.365}] [expr {$x + 0.48}] [expr {$pad_y + 0.08}]
        cuts via1 $x $y 2 2
    }
    wire metal2 [expr {$right($from) - 0.5}] [expr {$y - 0.5}] [expr {$left($to) + 0.5}] [expr {$y + 0.5}]
}

# Bring both string returns over equal metal2 runs to one point on Tr, then down to the rail
set return_y [dict get $link_track Tr]
foreach x [list $left(1) $left(3)] {
    wire metal1 [expr {$x - 0.48}] [expr {$return_y - 0.365}] [expr {$x + 0.48}] [expr {$pad_y + 0.08}]
    cuts via1 $x $return_y 2 2
}
wire metal2 [expr {$left(1) - 0.5}] [expr {$return_y - 0.5}] [expr {$left(3) + 0.5}] [expr {$return_y + 0.5}]
wire metal2 [expr {$left(2) - 0.5}] [expr {$vss_upper - 0.3}] [expr {$left(2) + 0.5}] $return_y
cuts via1 $left(2) $vss_upper 2 1

# Feed sa and sb to the tops of their strings, and tap them beside the feed
# The tap strip leaves the head apart from the feed, so the feed's drop stays out of the sensed voltage.
foreach x [list $right(14) $right(16)] {
    wire metal1 [expr {$x - 0.48}] [expr {$feed_y - 0.15}] [expr {$x - 0.2}] [expr {$pad_y + 0.08}]
    wire metal1 [expr {$x + 0.2}] [expr {$pad_y - 0.8}] [expr {$x + 0.48}] [expr {$pad_y + 0.08}]
    stack [expr {$x - 0.34}] $feed_y
}

# Join the step units head to head, as wide as the sense links
for {set k 17} {$k < 24} {incr k} {
    set next [expr {$k + 1}]
    wire metal1 [expr {$right($k) - 0.48}] [expr {$pad_y - 0.6}] [expr {$left($next) + 0.48}] [expr {$pad_y + 0.08}]
}

# Draw the upper vss rail over a substrate strip
wire metal1 0.2 [expr {$vss_upper - 0.4}] 195.6 [expr {$vss_upper + 0.4}]
wire psd 0.4 [expr {$vss_upper - 0.15}] 195.4 [expr {$vss_upper + 0.15}]
wire psc 0.47 [expr {$vss_upper - 0.08}] 195.33 [expr {$vss_upper + 0.08}]

# Tie the dummies to the rail
foreach x [list $left(0) $right(0) $left(6) $right(6) $left(12) $right(12) $left(25) $right(25)] {
    wire metal1 [expr {$x - 0.2}] $vss_upper [expr {$x + 0.2}] $pad_y
}

# Drive ga and sink Is at the step string's heads, each through a four-cut array on its outer strip
# The gate lines leave from the inner strip of the same head, so Is drops nothing between a head and MA or MB.
set ga_x $left(17)
set gb_x $right(24)
foreach x [list $ga_x $gb_x] outer {-1 1} {
    set strip [expr {$x + 0.34 * $outer}]
    set array_x [expr {$x + 0.45 * $outer}]
    wire metal1 [expr {$strip - 0.14}] $head_cut_y [expr {$strip + 0.14}] [expr {$pad_y + 0.08}]
    cuts via1 $array_x $head_cut_y 2 2
    set strip [expr {$x - 0.34 * $outer}]
    set tap [expr {$x - 1.2 * $outer}]
    wire metal1 [expr {$strip - 0.14}] [expr {$tap_y - 0.15}] [expr {$strip + 0.14}] [expr {$pad_y + 0.08}]
    hline metal1 $strip $tap $tap_y
}

# Give the amplifier a stub under the ga array, and drop MA's line from the ga tap
wire metal2 [expr {$ga_x - 0.95}] $ga_feed_y [expr {$ga_x + 0.05}] [expr {$head_cut_y + 0.365}]
via [expr {$ga_x + 1.2}] $tap_y
vline metal2 [expr {$ga_x + 1.2}] $tap_y $bus_ga

# Take Is down from the gb array, and MB's line from the gb tap
wire metal2 [expr {$gb_x - 0.05}] [expr {$sink_track - 0.5}] [expr {$gb_x + 0.95}] [expr {$head_cut_y + 0.365}]
stack [expr {$gb_x - 1.2}] $tap_y

# Tap vc at the centre of the middle link, on a stub that carries no current
set vc_x [expr {($right(20) + $left(21)) / 2.0}]
vline metal1 $vc_x $tap_y [expr {$pad_y - 0.6}]
stack $vc_x $tap_y

# Carry Is from the gb head over its own track to the step-current sink
wire metal2 [expr {$drop_gb - 0.5}] [expr {$sink_track - 0.5}] [expr {$gb_x + 0.95}] [expr {$sink_track + 0.5}]
cuts via2 $drop_gb $sink_track 2 2
wire metal3 [expr {$drop_gb - 0.5}] [expr {$strap_gb - 0.5}] [expr {$drop_gb + 0.5}] [expr {$sink_track + 0.5}]
cuts via2 $drop_gb $strap_gb 2 2

# Place the replica trio in one row, common centroid, a dummy at each end
# Every drain runs 0.7 um below the diffusion to reach the vbp strap.
set trio_order {D A C B A C A B C C B A C A B C A D}
array set trio_strap [list A $strap_a C $strap_c B $strap_b]
array set trio_bus [list A $bus_ga C $bus_vc B $bus_gb]
array set trio_cuts {A 2 C 2 B 1}
array set trio_name {A XMA C XMC B XMB D XMD}
array set trio_count {A 0 C 0 B 0 D 0}
for {set i 0} {$i < 18} {incr i} {
    set kind [lindex $trio_order $i]
    set x [expr {159.5 + 1.6 * $i}]
    set name $trio_name($kind)[incr trio_count($kind)]
    mos $name sg13_lv_nmos [expr {$x - 0.49}] $nmos_top 2 0.6 1 top
    if {$kind eq "D"} {
        run $name {0 1} $vss_lower
        vline metal1 $x [gate_line $name] $vss_upper
        continue
    }
    run $name {1} $vss_lower
    set drain [contact $name 0]
    wire metal1 [expr {$drain - 0.13}] [expr {$nmos_top - 2.7}] [expr {$drain + 0.13}] [expr {$nmos_top - 1.9}]
    cuts via1 $drain $trio_strap($kind) 1 $trio_cuts($kind)
    lappend trio_drains($kind) $drain
    vline metal1 $x [gate_line $name] $trio_bus($kind)
    via $x $trio_bus($kind)
}

# Strap the trio drains: da out to its drop on the right, vbp and db to theirs on the left
wire metal2 [expr {[lindex $trio_drains(A) 0] - 0.5}] [expr {$strap_a - 0.5}] [expr {$drop_da + 0.5}] [expr {$strap_a + 0.5}]
wire metal2 [expr {$drop_c - 0.5}] [expr {$strap_c - 0.5}] [expr {[lindex $trio_drains(C) end] + 0.5}] [expr {$strap_c + 0.5}]
hline metal2 $drop_b [lindex $trio_drains(B) end] $strap_b

# Run the gate buses from the taps, vc and gb down in metal3
hline metal2 [expr {$ga_x + 1.2}] [expr {159.5 + 1.6 * 16}] $bus_ga
hline metal2 $vc_x [expr {159.5 + 1.6 * 15}] $bus_vc
hline metal2 [expr {159.5 + 1.6 * 3}] [expr {$gb_x - 1.2}] $bus_gb
foreach x [list $vc_x [expr {$gb_x - 1.2}]] bus [list $bus_vc $bus_gb] {
    vline metal3 $x $tap_y $bus
    via2 $x $bus
}

# Draw the lower vss rail, strapped, over a substrate strip, and tie the upper rail to it at the left end
# The upper rail meets the lower one at this single point, so no trio current flows past the string return.
rail 0.2 195.6 $vss_lower 2.5
wire psd 0.4 [expr {$vss_lower - 0.15}] 195.4 [expr {$vss_lower + 0.15}]
wire psc 0.47 [expr {$vss_lower - 0.08}] 195.33 [expr {$vss_lower + 0.08}]
wire metal1 0.2 $vss_lower 0.8 $vss_upper

# Place the step-current mirror as one interdigitated row between two dummies
# Drains run XND XNS XNS XND XND XNS XNS XND, so both devices have their centroid on the middle contact.
mos XND_XNS sg13_lv_nmos 10.88 $nmos_top 4 8 16 top
dummy XNDD1 sg13_lv_nmos 2.5 $nmos_top 4 8 top $vss_lower
dummy XNDD2 sg13_lv_nmos [contact XND_XNS 16] $nmos_top 4 8 top $vss_lower
run XND_XNS [span 0 16] $vss_lower
strap XND_XNS {1 7 9 15} $strap_ni
strap XND_XNS {3 5 11 13} $strap_gb $drop_gb
vline metal2 [contact XND_XNS 9] $strap_ni [gate_via XND_XNS [contact XND_XNS 9]]

# Place the cascode bias sinks side by side, gates joined below, sources up to the rail
# Each has two fingers with the source in the middle, and its outer drains strapped in metal2.
set sink_drain [expr {$sink_bottom + 0.6}]
mos XNK2 sg13_lv_nmos 103.81 $sink_bottom 4 8 2 bottom
mos XNK1 sg13_lv_nmos 121.81 $sink_bottom 4 8 2 bottom
mos XNJ sg13_lv_nmos 139.81 $sink_bottom 4 8 2 bottom
foreach name {XNK2 XNK1 XNJ} {
    run $name {1} $vss_lower
    strap $name {0 2} $sink_drain
}
hline metal1 104.17 155.83 [gate_line XNJ] 0.16
wire metal1 [expr {[contact XNJ 0] - 0.13}] [expr {$sink_bottom - 0.3}] [expr {[contact XNJ 0] + 0.29}] [expr {$sink_bottom + 0.17}]
vline metal1 150.0 [gate_line XNJ] $track_nj
via 150.0 $track_nj
stack [contact XNK1 0] $sink_drain
stack [contact XNK2 0] $sink_drain

# Place the two long keep-alive devices, one above the other and offset so that
# both left ends reach the rail
set keep_upper [expr {$sink_bottom + 3.6}]
set keep_lower [expr {$sink_bottom + 1.6}]
place XNK01 sg13_lv_nmos 46.0 $keep_upper w 0.15 l 80 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
place XNK02 sg13_lv_nmos 43.0 $keep_lower w 0.15 l 80 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
wire metal1 5.65 [expr {$keep_upper + 0.02}] 5.91 $vss_lower
wire metal1 2.65 [expr {$keep_lower + 0.02}] 2.91 $vss_lower
vline metal1 $drop_vdd [expr {$keep_lower - 0.205}] [expr {$keep_upper - 0.205}]
vline metal1 86.31 [expr {$keep_upper + 0.1}] $track_vcasa
via 86.31 $track_vcasa
vline metal1 83.31 [expr {$keep_lower + 0.1}] $track_k2
via 83.31 $track_k2

# Place XRK2 on its side between the sinks and the keep-alive devices
set rk2_y [expr {$sink_bottom + 1.5}]
box 0 0 0 0
set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 10 nx 1 guard 0 bar 0 vias 0]
units microns
box 95.5 $rk2_y 95.5 $rk2_y
getcell $cell 90 child 0 0
identify XRK2
vline metal1 90.22 $rk2_y $track_k2
via 90.22 $track_k2
wire metal1 100.7 [expr {$rk2_y - 0.15}] [expr {[contact XNK2 0] + 0.13}] [expr {$rk2_y + 0.15}]

# Place the trio loads: cascodes in the bottom row, above them one strip of XPA with XSA in the middle
# The strip runs dummy, 26 XPA fingers, dummy, XSA, dummy, 28 XPA fingers, dummy, all on one diffusion.
# XSAC ends the cascode row, so its gate lands on the vcasa line of XPAC.
mos XPAC sg13_lv_pmos 30.96 $xpac_bottom 4 0.35 108 bottom
mos XSAC sg13_lv_pmos 111.5 $xpac_bottom 4 0.35 4 bottom
set sa_x [contact XSAC 4]
mos XPA1 sg13_lv_pmos 4.88 $xpa_bottom 4.5 2 26 bottom
mos XSA sg13_lv_pmos 69.14 $xpa_bottom 4.5 2 2 bottom
mos XPA2 sg13_lv_pmos 76.28 $xpa_bottom 4.5 2 28 bottom
dummy XPAD1 sg13_lv_pmos 2.5 $xpa_bottom 4.5 2 bottom $rail_low
dummy XPAD2 sg13_lv_pmos [contact XPA1 26] $xpa_bottom 4.5 2 bottom $rail_low
dummy XPAD3 sg13_lv_pmos [contact XSA 2] $xpa_bottom 4.5 2 bottom $rail_low
dummy XPAD4 sg13_lv_pmos [contact XPA2 28] $xpa_bottom 4.5 2 bottom $rail_low
foreach name {XPA1 XSA XPA2} last {26 2 28} {
    run $name [span 0 $last] $rail_low
}
bar XPA1 [span 1 25] $xpa_drain
bar XPA2 [span 1 27] $xpa_drain
bar XPAC [span 1 107] $xpac_source
bar XPAC [span 0 108] $xpac_drain $drop_da
strap XSAC {1 3} $xpac_source
strap XSAC {0 2 4} 4.1
foreach x {40.0 100.0} {
    wire metal2 [expr {$x - 0.5}] $xpac_source [expr {$x + 0.5}] $xpa_drain
}

# Join the XPA and XSA gates on da and carry the XPAC gate out to the vcasa drop
hline metal1 [contact XPA1 0] $drop_da [gate_line XPA1] 0.16
stack $drop_da [gate_line XPA1]
hline metal1 [contact XPAC 108] $drop_vcasa [gate_line XPAC] 0.16
stack $drop_vcasa [gate_line XPAC]

# Carry IA from the XPAC drains up to the MA strap
cuts via2 $drop_da $xpac_drain 2 2
cuts via2 $drop_da $strap_a 2 2
wire metal3 [expr {$drop_da - 0.5}] [expr {$xpac_drain - 0.5}] [expr {$drop_da + 0.5}] [expr {$strap_a + 0.5}]

# Draw the vdd rails over n-well ties: one for XPA and XSA, one for the upper rows
# Both leave the star under the XSA drain, so XSA's sources sit where XPA's feed enters.
rail 1.0 146.5 $rail_low 4.0
rail [expr {$star - 1.5}] 186.0 $rail_high 2.5
wire metal1 [expr {$star - 1.5}] $rail_low [expr {$star + 1.5}] $rail_high
wire metal2 [expr {$star - 1.5}] $rail_low [expr {$star + 1.5}] $rail_high
foreach {x1 x2 y} [list 1.2 146.3 $rail_low [expr {$star - 1.3}] 185.8 $rail_high] {
    wire nsd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    wire nsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}
wire nwell 0.3 0.3 147.5 19.0
wire nwell [expr {$star - 2.0}] 18.5 187.5 [expr {$cascode_top + 1.1}]

# Widen the XPA rail in metal2 and metal3 over the strip, the metal3 parted around the sa and vcasa drops
set plane_bottom [expr {$xpa_drain + 0.9}]
set plane_top [expr {$rail_low + 2.0}]
wire metal2 1.0 $plane_bottom 146.5 $plane_top
foreach {x1 x2} [list 1.0 [expr {$sa_x - 0.45}] [expr {$sa_x + 0.45}] [expr {$drop_vcasa - 0.45}] \
        [expr {$drop_vcasa + 0.45}] 146.5] {
    wire metal3 $x1 $plane_bottom $x2 $plane_top
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + 3.0}]} {
        cuts via2 $x [expr {$plane_bottom + 1.2}] 2 2
    }
}

# Place the output master, the cascode bias diodes and the IB mirror, gates on top
# XPB, XSB, XPI and XPB again take the four drains of one strip, with a dummy at each end.
mos XPC sg13_lv_pmos 78.5 $load_top 4 1.5 24 top
mos XPK2 sg13_lv_pmos 125.06 $load_top 0.85 1.5 1 top
mos XPK1 sg13_lv_pmos 128.81 $load_top 1.9 4 1 top
mos XPB_XPI_XSB sg13_lv_pmos 139.0 $load_top 9 4 8 top
dummy XPBD1 sg13_lv_pmos 134.62 $load_top 9 4 top $rail_high
dummy XPBD2 sg13_lv_pmos [contact XPB_XPI_XSB 8] $load_top 9 4 top $rail_high
mos XPJ sg13_lv_pmos 180.0 $load_top 4.4 4 1 top
foreach name {XPC XPK2 XPK1 XPJ} last {23 1 1 1} {
    run $name [span 1 $last] $rail_high
}
run XPB_XPI_XSB [span 0 8] $rail_high
foreach name {XPK2 XPK1} {
    set x [contact $name 0]
    wire metal1 [expr {$x - 0.13}] [expr {$load_top - 0.2}] [expr {$x + 0.29}] [expr {$load_top + 0.3}]
}
bar XPC [span 0 24] $load_drain
strap XPB_XPI_XSB {1 7} $strip_xb
via [contact XPB_XPI_XSB 3] $load_drain
via [contact XPB_XPI_XSB 5] $load_drain
via [contact XPJ 0] $load_drain
hline metal1 [contact XPB_XPI_XSB 8] [expr {[contact XPJ 0] + 0.3}] [gate_line XPJ] 0.16

# Place their cascodes above them, each source over its load's drain
mos XPCC sg13_lv_pmos 83.54 $cascode_top 4 0.35 48 top
mos XPBC sg13_lv_pmos 142.65 $cascode_top 4 0.35 8 top
mos XSBC sg13_lv_pmos 151.41 $cascode_top 4 0.35 4 top
mos XPIC sg13_lv_pmos 160.17 $cascode_top 4 0.35 4 top
mos XPJC sg13_lv_pmos 179.27 $cascode_top 4 0.35 1 top
bar XPCC [span 1 47] $cascode_source
bar XPCC [span 0 48] $cascode_drain 121.5
strap XPBC {1 3 5 7} $cascode_source
strap XPBC {0 2 4 6 8} $cascode_drain 149.2
strap XSBC {1 3} $cascode_source
strap XSBC {0 2 4} $cascode_drain
strap XPIC {1 3} $cascode_source
strap XPIC {0 2 4} $cascode_drain
via [contact XPJC 1] $cascode_source
via [contact XPJC 0] $cascode_drain
hline metal1 [contact XPBC 8] [expr {[contact XPJC 0] + 0.365}] [gate_line XPJC] 0.16

# Connect each load drain to its cascode source: xc, xb, xsb, xi and xj
wire metal2 89.5 $load_drain 90.5 $cascode_source
vline metal2 [contact XPB_XPI_XSB 1] $strip_xb $cascode_source
vline metal2 [contact XPB_XPI_XSB 3] $load_drain $cascode_source
vline metal2 [contact XPB_XPI_XSB 5] $load_drain $cascode_source
vline metal2 [contact XPJ 0] $load_drain $cascode_source

# Close the diode loops: vbp onto the XPC gates, db onto the IB mirror gates
vline metal2 121.5 [gate_via XPC 121.5] $cascode_drain
vline metal2 149.2 [gate_via XPB_XPI_XSB 149.2] $cascode_drain
stack $drop_k2 [gate_via XPK2 $drop_k2]
stack $drop_vcasa [gate_via XPK1 $drop_vcasa]

# Run the tracks between the pMOS cascodes and the bias sinks: vcasa, k2, ni and nj
hline metal2 86.31 150.3 $track_vcasa
vline metal2 150.3 [gate_via XPBC 150.3] $track_vcasa
hline metal2 83.31 $drop_k2 $track_k2
hline metal2 $drop_ni [contact XPIC 2] $track_k2
hline metal2 150.0 [contact XPJC 0] $track_nj
vline metal2 [contact XPJC 0] $cascode_drain $track_nj

# Drop the bias nets in metal3: vcasa, k2, vcasp, ni and vdd
vline metal3 $drop_vcasa [gate_line XPAC] $track_vcasa
via2 $drop_vcasa $track_vcasa
vline metal3 [contact XNK1 0] $track_vcasa $sink_drain
via2 [contact XNK1 0] $track_vcasa
vline metal3 $drop_k2 [expr {$load_top + 0.6}] $track_k2
via2 $drop_k2 $track_k2
stack $drop_vcasp [gate_via XPCC $drop_vcasp]
vline metal3 $drop_vcasp [expr {$cascode_top + 0.6}] $sink_drain
foreach {x y1 y2} [list [contact XPIC 2] $cascode_drain $track_k2 $drop_ni $track_k2 $strap_ni] {
    vline metal3 $x $y1 $y2
    via2 $x $y1
    via2 $x $y2
}
stack $drop_vdd $rail_low
stack $drop_vdd [expr {$keep_lower - 0.205}]
vline metal3 $drop_vdd $rail_low [expr {$keep_lower - 0.205}]

# Carry Ic from the XPCC drains to the MC strap, over metal4 past the IB cascodes
cuts via2 $drop_vbp $cascode_drain 2 2
wire metal3 [expr {$drop_vbp - 0.5}] [expr {$cascode_drain - 0.5}] [expr {$drop_vbp + 0.5}] [expr {$jog_vbp + 0.5}]
cuts via3 $drop_vbp $jog_vbp 2 2
wire metal4 [expr {$drop_vbp - 0.5}] [expr {$jog_vbp - 0.5}] [expr {$drop_c + 0.5}] [expr {$jog_vbp + 0.5}]
cuts via3 $drop_c $jog_vbp 2 2
wire metal3 [expr {$drop_c - 0.5}] [expr {$jog_vbp - 0.5}] [expr {$drop_c + 0.5}] [expr {$strap_c + 0.5}]
cuts via2 $drop_c $strap_c 2 2

# Carry db from the XPBC drains to the MB strap the same way
set db_x [contact XPBC 8]
via2 $db_x $cascode_drain
vline metal3 $db_x $cascode_drain $jog_db
square metal3 $db_x $jog_db 0.3
square metal4 $db_x $jog_db 0.3
square via3 $db_x $jog_db 0.2
hline metal4 $db_x $drop_b $jog_db
square metal3 $drop_b $jog_db 0.3
square via3 $drop_b $jog_db 0.2
vline metal3 $drop_b $jog_db $strap_b
via2 $drop_b $strap_b

# Place the db capacitor left of the upper rows, in the XPA well raised to hold it
# Its sources and drains drop to the XPA rail. Its gate line runs up to XRZ,
# and XRZ's far head reaches db over metal4 on the db jog.
mos XCD sg13_lv_pmos 3.0 $cap_top 16 4.5 12 top
run XCD [span 0 12 1] $rail_low
wire nwell 0.3 18.0 66.0 [expr {$cap_top + 2.0}]
box 0 0 0 0
set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 6 nx 1 guard 0 bar 0 vias 0]
units microns
box $rz_x $rz_y $rz_x $rz_y
getcell $cell 90 child 0 0
identify XRZ
vline metal1 [expr {$rz_x - 3.28}] [gate_line XCD] $rz_y
stack [expr {$rz_x + 3.28}] $rz_y
vline metal3 [expr {$rz_x + 3.28}] $rz_y $jog_db
square metal3 [expr {$rz_x + 3.28}] $jog_db 0.3
square metal4 [expr {$rz_x + 3.28}] $jog_db 0.3
square via3 [expr {$rz_x + 3.28}] $jog_db 0.2
hline metal4 [expr {$rz_x + 3.28}] $db_x $jog_db

# Join the sense drains to their cascodes: xsa
stack [contact XSA 1] $xpa_drain
vline metal3 [contact XSA 1] $xpa_drain $xsa_track
hline metal3 [contact XSA 1] [contact XSAC 1] $xsa_track
vline metal3 [contact XSAC 1] $xsa_track $xpac_source
via2 [contact XSAC 1] $xpac_source

# Carry sa and sb up to the feeds of their strings, sb over metal4
via2 $sa_x 4.1
vline metal3 $sa_x 4.1 $feed_y
hline metal3 [expr {$right(14) - 0.34}] $sa_x $feed_y
set sb_x [contact XSBC 4]
via2 $sb_x $cascode_drain
vline metal3 $sb_x $cascode_drain $feed_y
foreach x [list $sb_x [expr {$right(16) - 0.34}]] {
    square metal3 $x $feed_y 0.4
    square metal4 $x $feed_y 0.3
    square via3 $x $feed_y 0.2
}
hline metal4 [expr {$right(16) - 0.34}] $sb_x $feed_y

# Label the ports in order, vdd at the star, vss under the trio's centroid and ga on its stub
set order 1
foreach {name layer x y} [list vdd metal1 $star [expr {($rail_low + $rail_high) / 2.0}] \
        vss metal1 173.1 $vss_lower ga metal2 [expr {$ga_x - 0.45}] [expr {$ga_feed_y + 0.5}] gb metal2 170.0 $bus_gb \
        vc metal2 170.0 $bus_vc da metal2 189.0 $strap_a vbp metal2 157.0 $strap_c \
        vcasp metal1 102.0 $rk2_y db metal2 158.0 $strap_b \
        sa metal1 [expr {$right(14) + 0.34}] [expr {$pad_y - 0.6}] \
        sb metal1 [expr {$right(16) + 0.34}] [expr {$pad_y - 0.6}]] {
    box $x $y $x $y
    label $name c $layer
    port make $order
    incr order
}

gds write replica.gds
quit -noprompt
