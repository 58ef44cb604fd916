# daesense_clamp: clamp device, force and sense switches, pull-downs

begin_cell daesense_clamp

# One row, from the left: XGATE_LOW and XX_LOW, the clamp, XFORCE_CELL, XBL_LOW, XSENSE_CELL
# and XSENSE_REF, XFORCE_REF. Guard rings stand on a common vss rail at y = 0.
device xlow sky130_fd_pr__nfet_01v8 2.23 0.84 w 0.42 l 1 nf 2 doverlap 0 topc 1 botc 0 viagb 100
device xclamp sky130_fd_pr__nfet_01v8 6.66 1.13 w 1 l 2 nf 1 topc 1 botc 0 viagb 100
device xforce_cell sky130_fd_pr__nfet_01v8 9.91 1.63 w 2 l 0.5 nf 1 topc 1 botc 0 viagb 100
device xbl_low sky130_fd_pr__nfet_01v8 12.66 0.84 w 0.42 l 1 nf 1 topc 1 botc 0 viagb 100
device xsense sky130_fd_pr__nfet_01v8 16.09 0.84 w 0.42 l 0.5 nf 2 doverlap 0 topc 1 botc 0 viagb 100
device xforce_ref sky130_fd_pr__nfet_01v8 19.27 0.88 w 0.5 l 0.5 nf 1 topc 1 botc 0 viagb 100

# vss rail and source ties
rect metal1 -0.1 -0.115 20.4 0.115
foreach x {1.945 2.515 13.305} {
    rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] 0.6
}

# drain and source contacts to metal2
foreach x {0.655 3.805 5.515 9.515 10.305 12.015 15.015 15.805 16.375 17.165 18.875 19.665} {
    via metal1 metal2 $x 0.685
}

# x: clamp source, force switches and its pull-down on a metal3 bus under the row
foreach x {3.805 5.515 9.515 19.665} {
    vline metal2 $x 0.685 -1.0
    via metal2 metal3 $x -1.0
}
hline metal3 3.805 19.665 -1.0 0.4

# The bitline and the reference each get a force strap and a sense strap that meet only at
# their pin, so the switch and strap drops stay inside the loop. XBL_LOW hangs on the bitline
# force strap.
hline metal2 10.305 12.015 0.685
vline metal2 11.16 0.685 -2.4
vline metal2 15.015 0.685 -2.4
hline metal2 11.16 15.015 -2.4
vline metal2 17.165 0.685 -2.4
vline metal2 18.875 0.685 -2.4
hline metal2 17.165 18.875 -2.4

# The sense track runs 1.6 um clear of the x bus to keep the force path's coupling into the
# amplifier input down (0.5 fF instead of 1.1 fF with the tracks at minimum pitch).
hline metal2 15.805 16.375 0.685
vline metal2 16.09 0.685 -3.0
via metal2 metal3 16.09 -3.0
hline metal3 0.2 16.09 -3.0 0.4

# clamp gate and its pull-down drain
vline metal2 0.655 0.685 3.0
hline metal2 0.2 6.0 3.0
vline metal2 6.0 3.0 1.75
via metal1 metal2 6.0 1.75

# clamp drain
via metal1 metal2 7.805 1.0
vline metal2 7.805 1.0 4.2

# switch gates
foreach {x y top} {1.3 1.17 4.2  3.16 1.17 4.2  12.66 1.17 4.2
                   9.91 2.75 3.6  15.41 1.17 3.6  16.77 1.17 3.0  19.27 1.25 3.0} {
    vline metal1 $x $y $top 0.23
}
foreach {x1 x2 y} {9.91 15.41 3.6  16.77 19.27 3.0} {
    via metal1 metal2 $x1 $y
    via metal1 metal2 $x2 $y
    hline metal2 $x1 $x2 $y
}

pin vss metal1 0.2 0 1
pin g metal2 0.2 3.0 2
pin d metal2 7.805 4.2 3
pin bl metal2 11.16 -2.4 4
pin rf metal2 18.02 -2.4 5
pin s metal3 0.2 -3.0 6
pin sel_cell metal2 11.0 3.6 7
pin sel_ref metal2 18.0 3.0 8
pin gate_low metal1 1.3 4.2 9
pin bl_low metal1 12.66 4.2 10
pin x_low metal1 3.16 4.2 11
