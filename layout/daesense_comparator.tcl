# daesense_comparator: two-stage PMOS-input comparator with hysteresis

begin_cell daesense_comparator

# Via pads are 0.32 um so that both metals enclose the 0.15 um cut by 0.085 um on every side,
# as via.5a and m2.5 require.
proc via1 {x y} {
    vias metal1 metal2 $x $y 0.32
}

proc via2 {x y} {
    vias metal2 metal3 $x $y 0.4
}

# Horizontal and vertical wires of a given width, centred on a line
proc horizontal {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vertical {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Current sources: XPB, XPT1, XPT2, XP6A, XP6B as five fingers of one diffusion. Stripes from
# the left carry ib, vdd, tail, vdd, o2, vdd, so every unit shares its source with a neighbour
# and the bias diode sits next to the tail pair it sets.
device xsource sky130_fd_pr__pfet_01v8 0 20 w 4 l 8 nf 5 topc 1 botc 0 viagb 100

# The generator leaves every finger's gate contact apart, so one bar joins them.
rect metal1 -23.15 22.025 20.56 22.255
rect metal1 -20.84 21.8 -20.61 22.1

# sources to the ring
foreach x {-12.435 4.145 20.725} {
    vertical metal1 $x 17.4 17.9 0.23
}

# Hysteresis stack XPH4..XPH1 as four series fingers, o1 on the left and hs on the right
device xstack sky130_fd_pr__pfet_01v8 0 15.8 w 0.42 l 10 nf 4 topc 0 botc 1 viagt 100
rect metal1 -23.15 15.335 20.415 15.565

# vdd bus between the two rows. The generated wells end 0.15 um apart, which nwell.2a
# refuses, so they are bridged.
rect metal1 -21.1 16.55 23.6 17.46
rect nwell -21.56 16.9 21.56 17.1

# ib down the left side, from the source gates to the stack gates
rect metal1 -23.15 15.335 -22.85 23.5

# Power-down pull-up of ib (XPPDB)
device xbias_off sky130_fd_pr__pfet_01v8 -26 20 w 0.42 l 0.5 nf 1 topc 1 botc 0 viagb 100
rect metal1 -25.72 19.7 -23 19.94

# vdd
vertical metal1 -26.395 19.2 19.7 0.23
via1 -25.5 19.135
vertical metal2 -25.5 16.85 19.295 0.32
horizontal metal2 -25.66 -19.84 17 0.32
via1 -20 17

# pd_b gate to the top route
rect metal1 -28.7 20.235 -25.77 20.465
via1 -28.5 20.35
via2 -28.5 20.35
vertical metal3 -28.5 20.15 24.2 0.4

# Input pair XP1 (outer fingers) and XP2 (inner fingers) in a common-centroid ABBA row, in its
# own well. Stripes from the left carry a, tail, o1, tail, a, and the well tap is the tail.
device xpair sky130_fd_pr__pfet_01v8 -26 10 w 4 l 1 nf 4 topc 1 botc 0 viagl 100 viagr 100

# tail straps to the well tap, up to the source row
horizontal metal2 -29.3 -22.7 10.6 0.32
foreach x {-29.15 -27.29 -24.71 -22.85} {
    via1 $x 10.6
}
rect metal1 -22.965 12.5 -22.735 14.2
via1 -22.85 14
horizontal metal2 -23 -3.995 14 0.32
vertical metal2 -4.145 13.85 19.15 0.32
via1 -4.145 19

# inp on the outer gates, straight out to the left edge, away from o2 and out
via1 -27.935 12.14
via1 -24.065 12.14
horizontal metal2 -31.2 -23.915 12.14 0.32

# inn on the inner gates, out above inp
rect metal1 -27.125 12.025 -24.875 12.255
vertical metal1 -26 12 13.75 0.32
via1 -26 13.6
horizontal metal2 -31.2 -25.85 13.6 0.32

# a: both outer drains, down to the mirror
horizontal metal2 -28.73 -23.27 9 0.32
via1 -28.58 9
via1 -23.42 9
vertical metal1 -28.58 4.505 7.9 0.23

# Mirror load XN3 and XN4 share their source stripe, gates joined on top
device xload sky130_fd_pr__nfet_01v8 -26 4 w 1 l 2 nf 2 topc 1 botc 0 viagb 100
rect metal1 -28.695 4.505 -23.875 4.735
rect metal1 -28.405 4.3 -28.175 4.6

# source to the ring
vertical metal1 -26 2.9 3.4 0.23

# o1 along the channel between the rows, up to the stack on metal3
via1 -26 8.2
vertical metal2 -26 5.85 8.35 0.32
horizontal metal2 -26.15 -0.85 6 0.32
via1 -23.71 3.845
vertical metal2 -23.71 3.7 6 0.32
via1 -17.395 3.845
vertical metal2 -17.395 3.7 6 0.32
via2 -20.58 6
vertical metal3 -20.58 5.8 16.18 0.4
via1 -20.58 15.98
via2 -20.58 15.98

# Power-down pull-down of o1 (XNPD1)
device xfirst_off sky130_fd_pr__nfet_01v8 -17 4 w 0.42 l 0.5 nf 1 topc 1 botc 0 viagb 100
vertical metal1 -16.605 3.2 3.7 0.23

# pd down to the bottom edge
rect metal1 -17.23 4.215 -15.15 4.445
via1 -15.3 4.33
vertical metal2 -15.3 1 4.48 0.32

# Second-stage sinks XN5A and XN5B
device xsink sky130_fd_pr__nfet_01v8 0 4 w 1 l 2 nf 2 topc 1 botc 0 viagb 100
rect metal1 -2.125 4.505 2.125 4.735
vertical metal1 0 2.9 3.4 0.23
via1 -1 4.62
vertical metal2 -1 4.5 6 0.32

# both drains to o2
via1 -2.29 3.845
via1 2.29 3.845
horizontal metal2 -2.44 2.44 3.845 0.32

# o2 from the source row on metal3, over to the sinks and the inverter
via1 12.435 19
via2 12.435 19
vertical metal3 12.435 7.1 19.2 0.4
horizontal metal3 2.09 12.635 7.3 0.4
vertical metal3 2.29 3.645 7.5 0.4
via2 2.29 3.845

# Output inverter XN7 and XP7, power-down pull-up of o2 (XPPD2), hysteresis switch XPHS
device xout_n sky130_fd_pr__nfet_01v8 10.5 4 w 0.42 l 0.5 nf 1 topc 1 botc 0 viagb 100
device xsecond_off sky130_fd_pr__pfet_01v8 6 10 w 0.42 l 0.5 nf 1 topc 1 botc 0 viagb 100
device xout_p sky130_fd_pr__pfet_01v8 10.5 10 w 0.84 l 0.5 nf 1 topc 1 botc 0 viagb 100
device xswitch sky130_fd_pr__pfet_01v8 17 10 w 0.42 l 0.5 nf 1 topc 1 botc 0 viagb 100
rect nwell 4.77 8.66 18.23 11.34

# inverter nfet source and gate
vertical metal1 10.105 3.2 3.7 0.23
vertical metal1 10.5 4.3 7.45 0.32
via1 10.5 7.3
via2 10.5 7.3

# o2 to the pfet gates and the pull-up drain
horizontal metal2 6.245 17.15 12 0.32
via2 12.435 12
via1 6.395 9.82
vertical metal2 6.395 9.67 12 0.32
via1 10.5 10.56
vertical metal2 10.5 10.41 12 0.32
via1 17 10.35
vertical metal2 17 10.2 12 0.32

# out to the right edge
via1 10.895 3.845
via1 10.895 9.82
rect metal2 10.745 3.695 12.15 3.995
rect metal2 10.745 9.67 12.15 9.97
vertical metal2 12 3.695 9.97 0.32
horizontal metal2 12 24.5 6.5 0.32

# hs from the stack's right end to the switch drain
via1 20.58 15.98
vertical metal2 20.58 9.67 16.13 0.32
horizontal metal2 17.245 20.73 9.82 0.32
via1 17.395 9.82

# pd_b over the top, to the o2 pull-up gate
rect metal1 4.3 10.235 6.23 10.465
via1 4.5 10.35
via2 4.5 10.35
vertical metal3 4.5 10.15 24.2 0.4
horizontal metal3 -28.7 4.7 24 0.4

# vdd for the right-hand pfets, up the right edge to the bus
rect metal1 5 8.3 23.6 8.6
rect metal1 23.3 8.3 23.6 17.46
vertical metal1 6 8.5 9.1 0.6
vertical metal1 10.5 8.5 8.9 0.6
vertical metal1 17 8.5 9.1 0.6
vertical metal1 5.605 9.2 9.7 0.23
vertical metal1 10.105 9.0 9.5 0.23
vertical metal1 16.605 9.2 9.7 0.23

# vss rail under the nfets
rect metal1 -29.5 1.9 13 2.3
vertical metal1 -26 2.2 2.8 0.6
vertical metal1 0 2.2 2.8 0.6
vertical metal1 -17 2.2 3.1 0.6
vertical metal1 10.5 2.2 3.1 0.6

pin vdd metal1 22.5 17 1
pin vss metal1 -29 2.1 2
pin inp metal2 -31 12.14 3
pin inn metal2 -31 13.6 4
pin out metal2 24.3 6.5 5
pin ib metal1 -23 23.3 6
pin pd metal2 -15.3 1.2 7
pin pd_b metal3 -28.5 23.9 8
