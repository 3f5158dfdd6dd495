# Servo start-up cell

load startup

# Make a device and place its centre at x, y
proc place {name device x y args} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$args nf 1 viasrc 0 viadrn 0 viagate 0]
    units microns
    box $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

# Paint one layer over a box
proc wire {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Drop a via1 with metal1 and metal2 pads
proc via {x y} {
    box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint metal1
    paint metal2
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    paint via1
}

# Place the nMOS rows, gate contact on top only
place XNU sg13_hv_nmos 3.0 1.29 w 1 l 1 topc 1 botc 0
place XND2 sg13_lv_nmos 14.3 1.3 w 0.15 l 10 topc 1 botc 0
place XND1 sg13_lv_nmos 11.6 2.6 w 0.15 l 20 topc 1 botc 0

# Place the pMOS row, gate contact below only, gate strips level at y = 4.9
place XPD2 sg13_lv_pmos 6.0 5.355 w 0.5 l 2.4 topc 0 botc 1
place XPD1 sg13_lv_pmos 11.2 7.105 w 4 l 2 topc 0 botc 1
place XPU sg13_lv_pmos 15.8 5.355 w 0.5 l 4 topc 0 botc 1

# Draw the vss rail over a substrate strip
# Stop the strip short of XNU, because thin-oxide active must keep 0.27 um
# from the thick-oxide marker.
wire metal1 0 0 22.4 0.5
wire psd 4.4 0.1 22.1 0.4
wire psc 4.47 0.17 22.03 0.33

# Draw the vdd rail over an n-well tie, and one well for every pMOS
wire nwell 4.1 4.85 18.5 10.5
wire metal1 0 9.8 22.4 10.3
wire nsd 4.4 9.9 18.2 10.2
wire nsc 4.47 9.97 18.13 10.13

# Drop the nMOS sources to vss
wire metal1 3.56 0.4 3.82 1.2
wire metal1 19.39 0.4 19.65 1.2
wire metal1 21.69 0.4 21.95 2.5

# Raise the pMOS sources to vdd
wire metal1 7.26 5.35 7.52 9.9
wire metal1 12.26 7.2 12.52 9.9
wire metal1 17.86 5.45 18.12 9.9

# Tie both nMOS detector gates to vdd through metal2
via 18.7 1.505
via 18.7 2.805
via 18.7 10.05
wire metal2 18.55 1.505 18.85 10.05

# Run the s, u and sb tracks between the rows
wire metal1 0.78 4.42 14.6 4.68
wire metal1 3.05 3.82 8.78 4.08
wire metal1 1.71 3.22 13.31 3.48

# Join the detector gates for db
wire metal1 7.0 4.9 10.4 5.06

# Connect net s: XND1 and XPD1 drains, XPU gate
wire metal1 0.93 2.42 1.51 2.58
via 0.93 2.5
via 0.93 4.55
wire metal2 0.78 2.5 1.08 4.55
wire metal1 9.56 7.05 10.14 7.35
via 9.56 7.2
via 9.56 4.55
wire metal2 9.41 4.55 9.71 7.2
wire metal1 14.3 4.5 14.6 5.0

# Connect net u: XND2 and XPD2 drains, XNU gate
wire metal1 8.63 1.12 9.21 1.28
via 8.63 1.2
via 8.63 3.95
wire metal2 8.48 1.2 8.78 3.95
wire metal1 4.16 5.3 4.74 5.6
via 4.16 5.45
via 4.16 3.95
wire metal2 4.01 3.95 4.31 5.45
via 3.2 1.915
via 3.2 3.95
wire metal2 3.05 1.915 3.35 3.95

# Connect net sb: XNU and XPU drains
wire metal1 1.86 1.055 2.44 1.355
via 1.86 1.205
via 1.86 3.35
wire metal2 1.71 1.205 2.01 3.35
wire metal1 13.16 5.3 13.74 5.6
via 13.16 5.45
via 13.16 3.35
wire metal2 13.01 3.35 13.31 5.45

# Label the ports in order
set order 1
foreach {name x y} {vdd 1.0 10.05 vss 1.0 0.25 db 8.7 4.98 sb 6.0 3.35} {
    box $x $y $x $y
    label $name c metal1
    port make $order
    incr order
}

gds write startup.gds
quit -noprompt
