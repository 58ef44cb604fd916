# daesense_clamp: clamp device, reference switches, pull-downs

begin_cell daesense_clamp

# One row, from the left: XGATE_LOW and XX_LOW, the clamp, XSENSE_REF and XFORCE_REF. Guard
# rings stand on a common vss rail at y = 0.
device xlow sky130_fd_pr__nfet_01v8 2.23 0.84 w 0.42 l 1 nf 2 doverlap 0 topc 1 botc 0 viagb 100
device xclamp sky130_fd_pr__nfet_01v8 6.66 1.13 w 1 l 2 nf 1 topc 1 botc 0 viagb 100
device xsense sky130_fd_pr__nfet_01v8 9.91 0.84 w 0.42 l 0.5 nf 1 topc 1 botc 0 viagb 100
device xforce_ref sky130_fd_pr__nfet_01v8 12.41 0.88 w 0.5 l 0.5 nf 1 topc 1 botc 0 viagb 100

# vss rail and source ties
rect metal1 -0.1 -0.115 13.54 0.115
foreach x {1.945 2.515} {
    rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] 0.6
}

# drain and source contacts to metal2
foreach x {0.655 3.805 5.515 9.515 10.305 12.015 12.805} {
    via metal1 metal2 $x 0.685
}

# x: clamp source, reference force switch and the x pull-down on a metal3 bus under the row,
# its pin at the right end for the column
foreach x {3.805 5.515 12.805} {
    vline metal2 $x 0.685 -1.0
    via metal2 metal3 $x -1.0
}
hline metal3 3.805 13.34 -1.0 0.4

# The reference gets a force strap and a sense strap that meet only at its pin, so the switch
# and strap drops stay inside the loop.
vline metal2 10.305 0.685 -2.4
vline metal2 12.015 0.685 -2.4
hline metal2 10.305 12.015 -2.4

# The sense track runs 1.6 um clear of the x bus to keep the force path's coupling into the
# amplifier input down (0.3 fF instead of 0.7 fF with the tracks at minimum pitch).
vline metal2 9.515 0.685 -3.0
via metal2 metal3 9.515 -3.0
hline metal3 0.2 9.515 -3.0 0.4

# clamp gate and its pull-down drain
vline metal2 0.655 0.685 3.0
hline metal2 0.2 6.0 3.0
vline metal2 6.0 3.0 1.75
via metal1 metal2 6.0 1.75

# clamp drain
via metal1 metal2 7.805 1.0
vline metal2 7.805 1.0 4.2

# switch gates
foreach {x y top} {1.3 1.17 4.2  3.16 1.17 4.2  9.91 1.17 3.0  12.41 1.25 3.0} {
    vline metal1 $x $y $top 0.23
}
via metal1 metal2 9.91 3.0
via metal1 metal2 12.41 3.0
hline metal2 9.91 12.41 3.0

pin vss metal1 0.2 0 1
pin g metal2 0.2 3.0 2
pin d metal2 7.805 4.2 3
pin x metal3 13.34 -1.0 4
pin rf metal2 11.16 -2.4 5
pin s metal3 0.2 -3.0 6
pin sel_ref metal2 11.16 3.0 7
pin gate_low metal1 1.3 4.2 8
pin x_low metal1 3.16 4.2 9
