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
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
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

# Rows, rails and tracks (y)
set array_y 85.265
set pad_y 53.65
set track_a 52.5
set track_b 51.65
set vss_upper 50.45
set bus_ga 49.35
set bus_vc 48.65
set bus_gb 47.95
set nmos_top 47.0
set vss_lower 42.0
set sink_bottom 37.0
set track_nj 35.5
set track_k2 34.9
set track_vcasa 34.3
set cascode_top 32.8
set load_top 26.0
set sb_track 21.5
set vdd_rail 15.7
set xpa_bottom 9.845
set xsa_track 7.5
set xpac_bottom 2.095

# Columns of the metal3 drops (x)
set drop_vdd 50.0
set drop_vcasp 103.81
set drop_k2 126.0
set drop_vcasa 131.0
set drop_ni 136.0
set drop_vbp 145.0
set drop_da 179.0

# Place the rsil array: dummies at the ends, sense A and B alternating, then the step string
# Per-finger l is set so that the extracted length of six bent fingers is 380 um.
set rsil_order {XRD1 XRA7 XRB7 XRA6 XRB6 XRA5 XRB5 XRA4 XRB4 XRA3 XRB3 XRA2 XRB2 XRA1 XRB1
    XRS1 XRS2 XRS3 XRS4 XRS5 XRS6 XRS7 XRS8 XRD2}
for {set k 0} {$k < 24} {incr k} {
    set x [expr {4.5 + 7.5 * $k}]
    set left($k) [expr {$x - 2.95}]
    set right($k) [expr {$x + 2.95}]
    place [lindex $rsil_order $k] rsil $x $array_y w 1 l 63.18 nx 6 snake 1 guard 0 bar 0 vias 0
}

# Close the poly gap under each right-hand head, which the bent rsil leaves open
for {set k 0} {$k < 24} {incr k} {
    wire poly [expr {$right($k) - 0.5}] [expr {$array_y - 31.47}] [expr {$right($k) + 0.5}] [expr {$array_y - 31.41}]
}

# Join sense A units over the metal1 track and sense B units over the metal2 track
foreach k {1 3 5 7 9 11} {
    set next [expr {$k + 2}]
    foreach x [list $right($k) $left($next)] {
        wire metal1 [expr {$x - 0.2}] [expr {$track_a - 0.15}] [expr {$x + 0.2}] $pad_y
    }
    hline metal1 $right($k) $left($next) $track_a
}
foreach k {2 4 6 8 10 12} {
    set next [expr {$k + 2}]
    foreach x [list $right($k) $left($next)] {
        wire metal1 [expr {$x - 0.48}] [expr {$pad_y - 0.45}] [expr {$x + 0.48}] $pad_y
        via $x [expr {$pad_y - 0.3}]
        vline metal2 $x [expr {$pad_y - 0.3}] $track_b
    }
    hline metal2 $right($k) $left($next) $track_b
}

# Join the step units pad to pad
for {set k 15} {$k < 22} {incr k} {
    set next [expr {$k + 1}]
    wire metal1 [expr {$right($k) - 0.48}] [expr {$pad_y - 0.08}] [expr {$left($next) + 0.48}] [expr {$pad_y + 0.08}]
}

# Draw the upper vss rail over a substrate strip
wire metal1 0.2 [expr {$vss_upper - 0.4}] 180.8 [expr {$vss_upper + 0.4}]
wire psd 0.4 [expr {$vss_upper - 0.15}] 180.6 [expr {$vss_upper + 0.15}]
wire psc 0.47 [expr {$vss_upper - 0.08}] 180.53 [expr {$vss_upper + 0.08}]

# Tie the dummies and the vss ends of the sense strings to the rail
foreach x [list $left(0) $right(0) $left(1) $left(23) $right(23)] {
    wire metal1 [expr {$x - 0.2}] $vss_upper [expr {$x + 0.2}] $pad_y
}
wire metal1 [expr {$left(2) - 0.48}] [expr {$pad_y - 0.45}] [expr {$left(2) + 0.48}] $pad_y
via $left(2) [expr {$pad_y - 0.3}]
via $left(2) $vss_upper
vline metal2 $left(2) [expr {$pad_y - 0.3}] $vss_upper

# Bring sa, sb, vc and gb down in metal3 and ga in metal2
set vc_x [expr {($right(18) + $left(19)) / 2.0}]
foreach x [list $right(13) $right(14) $right(22) $vc_x] {
    wire metal1 [expr {$x - 0.48}] [expr {$pad_y - 0.45}] [expr {$x + 0.48}] $pad_y
    stack $x [expr {$pad_y - 0.3}]
}
wire metal1 [expr {$left(15) - 0.48}] [expr {$pad_y - 0.45}] [expr {$left(15) + 0.48}] $pad_y
via $left(15) [expr {$pad_y - 0.3}]
vline metal2 $left(15) [expr {$pad_y - 0.3}] $bus_ga

# Place the replica trio in one row, common centroid, a dummy at each end
set trio_order {D A C B A C A B C C B A C A B C A D}
array set trio_strap {A 46.55 C 46.0 B 45.45}
array set trio_bus [list A $bus_ga C $bus_vc B $bus_gb]
array set trio_name {A XMA C XMC B XMB D XMD}
array set trio_count {A 0 C 0 B 0 D 0}
for {set i 0} {$i < 18} {incr i} {
    set kind [lindex $trio_order $i]
    set x [expr {147.5 + 1.6 * $i}]
    set name $trio_name($kind)[incr trio_count($kind)]
    mos $name sg13_lv_nmos [expr {$x - 0.49}] $nmos_top 2 0.6 1 top
    if {$kind eq "D"} {
        run $name {0 1} $vss_lower
        vline metal1 $x [gate_line $name] $vss_upper
        continue
    }
    run $name {1} $vss_lower
    via [contact $name 0] $trio_strap($kind)
    lappend trio_drains($kind) [contact $name 0]
    vline metal1 $x [gate_line $name] $trio_bus($kind)
    via $x $trio_bus($kind)
}

# Strap the trio drains, reaching out to the drops of da and vbp
hline metal2 [lindex $trio_drains(A) 0] $drop_da $trio_strap(A)
hline metal2 $drop_vbp [lindex $trio_drains(C) end] $trio_strap(C)
hline metal2 [lindex $trio_drains(B) 0] [lindex $trio_drains(B) end] $trio_strap(B)

# Run the gate buses and land vc and gb from the step string
hline metal2 $left(15) 173.1 $bus_ga
hline metal2 $vc_x 171.5 $bus_vc
hline metal2 141.0 $right(22) $bus_gb
foreach x [list $vc_x $right(22)] bus [list $bus_vc $bus_gb] {
    vline metal3 $x [expr {$pad_y - 0.3}] $bus
    via2 $x $bus
}

# Draw the lower vss rail over a substrate strip and tie both rails at the ends
wire metal1 0.2 [expr {$vss_lower - 0.4}] 180.8 [expr {$vss_lower + 0.4}]
wire psd 0.4 [expr {$vss_lower - 0.15}] 180.6 [expr {$vss_lower + 0.15}]
wire psc 0.47 [expr {$vss_lower - 0.08}] 180.53 [expr {$vss_lower + 0.08}]
wire metal1 0.2 $vss_lower 0.8 $vss_upper
wire metal1 180.0 $vss_lower 180.8 $vss_upper

# Place the step-current mirror as one interdigitated row
# XND drains sit on every fourth contact from the first and XNS drains between
# them, so both devices have their centroid on the middle contact.
mos XND_XNS sg13_lv_nmos 3.0 $nmos_top 4 8 16 top
run XND_XNS [span 1 15] $vss_lower
strap XND_XNS {0 4 8 12 16} 46.0
strap XND_XNS {2 6 10 14} 44.2 141.0
vline metal2 141.0 44.2 $bus_gb
vline metal2 [contact XND_XNS 8] 46.0 [gate_via XND_XNS [contact XND_XNS 8]]

# Place the cascode bias sinks side by side, gates joined below, sources up to the rail
# Each has two fingers with the source in the middle, and its outer drains strapped in metal2.
mos XNK2 sg13_lv_nmos 103.81 $sink_bottom 4 8 2 bottom
mos XNK1 sg13_lv_nmos 121.81 $sink_bottom 4 8 2 bottom
mos XNJ sg13_lv_nmos 139.81 $sink_bottom 4 8 2 bottom
foreach name {XNK2 XNK1 XNJ} {
    run $name {1} $vss_lower
    strap $name {0 2} 37.6
}
hline metal1 104.17 155.83 [gate_line XNJ] 0.16
wire metal1 [expr {[contact XNJ 0] - 0.13}] 36.7 [expr {[contact XNJ 0] + 0.29}] 37.17
vline metal1 150.0 [gate_line XNJ] $track_nj
via 150.0 $track_nj
stack [contact XNK1 0] 37.6
stack [contact XNK2 0] 37.6

# Place the two long keep-alive devices, one above the other and offset so that
# both left ends reach the rail
place XNK01 sg13_lv_nmos 46.0 40.6 w 0.15 l 80 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
place XNK02 sg13_lv_nmos 43.0 38.6 w 0.15 l 80 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
wire metal1 5.65 40.62 5.91 $vss_lower
wire metal1 2.65 38.62 2.91 $vss_lower
vline metal1 $drop_vdd 38.395 40.395
vline metal1 86.31 40.7 $track_vcasa
via 86.31 $track_vcasa
vline metal1 83.31 38.7 $track_k2
via 83.31 $track_k2

# Place XRK2 on its side between the sinks and the keep-alive devices
box 0 0 0 0
set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 10 nx 1 guard 0 bar 0 vias 0]
units microns
box 95.5 38.5 95.5 38.5
getcell $cell 90 child 0 0
identify XRK2
vline metal1 90.22 38.5 $track_k2
via 90.22 $track_k2
wire metal1 100.7 38.35 [expr {[contact XNK2 0] + 0.13}] 38.65

# Place the trio loads: cascodes in the bottom row, XPA in two halves around XSA above them
# XSAC ends the cascode row, so its gate lands on the vcasa line of XPAC.
mos XPAC sg13_lv_pmos 30.96 $xpac_bottom 4 0.35 108 bottom
mos XSAC sg13_lv_pmos 111.5 $xpac_bottom 4 0.35 4 bottom
mos XPA1 sg13_lv_pmos 2.5 $xpa_bottom 4.5 2 27 bottom
mos XSA sg13_lv_pmos 68.0 $xpa_bottom 4.5 2 2 bottom
mos XPA2 sg13_lv_pmos 74.0 $xpa_bottom 4.5 2 27 bottom
foreach name {XPA1 XSA XPA2} last {27 1 27} {
    run $name [span 1 $last] $vdd_rail
}
strap XPA1 [span 0 26] 10.8
strap XSA {0 2} 10.8
strap XPA2 [span 0 26] 10.8
strap XPAC [span 1 107] 5.2
strap XPAC [span 0 108] 3.0 $drop_da
strap XSAC {1 3} 5.2
strap XSAC {0 2 4} 4.1
vline metal2 40.0 5.2 10.8
vline metal2 100.0 5.2 10.8

# Join the XPA and XSA gates on da and carry the XPAC gate out to the vcasa drop
hline metal1 2.5 $drop_da [gate_line XPA1] 0.16
stack $drop_da [gate_line XPA1]
hline metal1 [contact XPAC 108] $drop_vcasa [gate_line XPAC] 0.16
stack $drop_vcasa [gate_line XPAC]

# Draw the vdd rail over an n-well tie, and the wells of both pMOS groups
wire metal1 0.5 [expr {$vdd_rail - 0.5}] 177.5 [expr {$vdd_rail + 0.5}]
wire nsd 0.7 [expr {$vdd_rail - 0.15}] 177.3 [expr {$vdd_rail + 0.15}]
wire nsc 0.77 [expr {$vdd_rail - 0.08}] 177.23 [expr {$vdd_rail + 0.08}]
wire nwell 0.3 0.3 141.0 17.0
wire nwell 0.3 14.5 177.8 17.0
wire nwell 77.3 14.5 177.2 33.9

# Place the output master, the cascode bias diodes and the IB mirror, gates on top
# XPB, XPI and XSB share one row: XSB drains on the end contacts, XPB on the
# second and sixth, XPI in the middle.
mos XPC sg13_lv_pmos 78.5 $load_top 4 1.5 24 top
mos XPK2 sg13_lv_pmos 125.06 $load_top 0.85 1.5 1 top
mos XPK1 sg13_lv_pmos 128.81 $load_top 1.9 4 1 top
mos XPB_XPI_XSB sg13_lv_pmos 135.5 $load_top 9 4 8 top
mos XPJ sg13_lv_pmos 171.81 $load_top 4.4 4 1 top
foreach name {XPC XPK2 XPK1 XPB_XPI_XSB XPJ} last {23 1 1 7 1} {
    run $name [span 1 $last] $vdd_rail
}
foreach name {XPK2 XPK1} {
    set x [contact $name 0]
    wire metal1 [expr {$x - 0.13}] 25.8 [expr {$x + 0.29}] 26.3
}
strap XPC [span 0 24] 25.0
strap XPB_XPI_XSB {2 6} 25.0
strap XPB_XPI_XSB {0 8} 23.0
stack [contact XPB_XPI_XSB 4] 24.0
via [contact XPJ 0] 25.0
hline metal1 [contact XPB_XPI_XSB 8] [expr {[contact XPJ 0] + 0.3}] [gate_line XPJ] 0.16

# Place their cascodes above them
mos XPCC sg13_lv_pmos 83.54 $cascode_top 4 0.35 48 top
mos XPBC sg13_lv_pmos 150.1 $cascode_top 4 0.35 8 top
mos XPIC sg13_lv_pmos 158.0 $cascode_top 4 0.35 4 top
mos XSBC sg13_lv_pmos 164.0 $cascode_top 4 0.35 4 top
mos XPJC sg13_lv_pmos 171.08 $cascode_top 4 0.35 1 top
strap XPCC [span 1 47] 29.8
strap XPCC [span 0 48] 31.8 $drop_vbp
strap XPBC {1 3 5 7} 29.8
strap XPBC {0 2 4 6 8} 31.8 148.5
strap XPIC {1 3} 29.8
strap XPIC {0 2 4} 31.8
strap XSBC {1 3} 29.8
strap XSBC {0 2 4} 31.8
via [contact XPJC 1] 29.8
via [contact XPJC 0] 31.8
hline metal1 [contact XPBC 8] [expr {[contact XPJC 0] + 0.365}] [gate_line XPJC] 0.16

# Connect each load drain to its cascode source: xc, xb, xi and xj
vline metal2 90.0 25.0 29.8
vline metal2 [contact XPBC 1] 25.0 29.8
vline metal3 [contact XPB_XPI_XSB 4] 24.0 27.5
via2 [contact XPB_XPI_XSB 4] 27.5
hline metal2 [contact XPB_XPI_XSB 4] [contact XPIC 1] 27.5
vline metal2 [contact XPIC 1] 27.5 29.8
vline metal2 [contact XPJ 0] 25.0 29.8

# Close the diode loops: vbp onto the XPC gates, db onto the IB mirror gates
vline metal2 121.5 [gate_via XPC 121.5] 31.8
vline metal2 148.5 [gate_via XPB_XPI_XSB 148.5] 31.8
stack $drop_k2 [gate_via XPK2 $drop_k2]
stack $drop_vcasa [gate_via XPK1 $drop_vcasa]

# Run the tracks between the pMOS cascodes and the bias sinks: vcasa, k2, ni and nj
hline metal2 86.31 150.5 $track_vcasa
vline metal2 150.5 [gate_via XPBC 150.5] $track_vcasa
hline metal2 83.31 $drop_k2 $track_k2
hline metal2 $drop_ni [contact XPIC 2] $track_k2
hline metal2 150.0 [contact XPJC 0] $track_nj
vline metal2 [contact XPJC 0] 31.8 $track_nj

# Drop the long nets in metal3: vcasa, k2, vcasp, ni, vbp, db, da and vdd
vline metal3 $drop_vcasa [gate_line XPAC] $track_vcasa
via2 $drop_vcasa $track_vcasa
vline metal3 [contact XNK1 0] $track_vcasa 37.6
via2 [contact XNK1 0] $track_vcasa
vline metal3 $drop_k2 26.6 $track_k2
via2 $drop_k2 $track_k2
stack $drop_vcasp [gate_via XPCC $drop_vcasp]
vline metal3 $drop_vcasp 33.4 37.6
foreach {x y1 y2} [list [contact XPIC 2] 31.8 $track_k2 $drop_ni $track_k2 46.0 \
        $drop_vbp 31.8 46.0 [contact XPBC 8] 31.8 45.45 $drop_da 3.0 46.55] {
    vline metal3 $x $y1 $y2
    via2 $x $y1
    via2 $x $y2
}
stack $drop_vdd $vdd_rail
stack $drop_vdd 38.395
vline metal3 $drop_vdd $vdd_rail 38.395

# Join the sense drains to their cascodes: xsa and xsb
via2 [contact XSA 1] 10.8
vline metal3 [contact XSA 1] 10.8 $xsa_track
hline metal3 [contact XSA 1] [contact XSAC 1] $xsa_track
vline metal3 [contact XSAC 1] $xsa_track 5.2
via2 [contact XSAC 1] 5.2
vline metal2 [contact XSBC 1] 23.0 29.8

# Carry sa and sb up to their strings
via2 [contact XSAC 4] 4.1
vline metal3 [contact XSAC 4] 4.1 17.5
hline metal3 [contact XSAC 4] $right(13) 17.5
vline metal3 $right(13) 17.5 [expr {$pad_y - 0.3}]
via2 [contact XSBC 4] 31.8
vline metal3 [contact XSBC 4] 31.8 $sb_track
via2 [contact XSBC 4] $sb_track
hline metal2 [contact XSBC 4] $right(14) $sb_track
via2 $right(14) $sb_track
vline metal3 $right(14) $sb_track [expr {$pad_y - 0.3}]

# Label the ports in order
set order 1
foreach {name layer x y} [list vdd metal1 1.0 $vdd_rail vss metal1 1.0 $vss_lower \
        ga metal2 120.0 $bus_ga gb metal2 142.0 $bus_gb vc metal2 150.0 $bus_vc \
        da metal2 177.0 46.55 vbp metal2 146.0 46.0 vcasp metal1 102.0 38.5 \
        db metal2 160.0 45.45 sa metal3 $right(13) 30.0 sb metal3 $right(14) 30.0] {
    box $x $y $x $y
    label $name c $layer
    port make $order
    incr order
}

gds write replica.gds
quit -noprompt
