# daesense_integrator: 20 pF MIM array, precharge and power-down switches

begin_cell daesense_integrator

# MIM array, 4 x 3 units of 29 um, 20.4 pF
device xcap sky130_fd_pr__cap_mim_m3_1 0 0 w 29 l 29 nx 4 ny 3

# The generator joins the units of a column only. Bottom plates are bridged on metal3
# between the columns, and the top plates' stubs meet in a metal4 strap above the array.
foreach x {-32.06 0 32.06} {
    rect metal3 [expr {$x - 0.6}] -45.3 [expr {$x + 0.6}] 45.3
}
foreach x {-48.82 -16.76 15.30 47.36} {
    rect metal4 [expr {$x - 0.26}] 45.9 [expr {$x + 0.26}] 47.5
}
rect metal4 -49.08 46.5 47.62 47.5

# precharge switch (top) and power-down pull-down (bottom), left of the array
device xpre sky130_fd_pr__nfet_01v8 -70 5 w 0.84 l 1 nf 1 viagb 100
device xlow sky130_fd_pr__nfet_01v8 -70 -5 w 0.42 l 1 nf 1 viagb 100

# guard rings and the pull-down source to VSS
rect metal1 -71.25 -6.11 -70.95 3.91
rect metal1 -71.25 -5.1 -70.53 -4.9

# INT from both drains on metal2, up to the top plate on metal4
rect metal1 -69.47 4.8 -68.9 5.2
rect metal1 -69.47 -5.2 -68.9 -4.8
vias metal1 metal2 -69.15 5 0.3
vias metal1 metal2 -69.15 -5 0.3
rect metal2 -69.4 -5.2 -68.9 5.2
vias metal2 metal4 -66.5 0 1
rect metal2 -69.4 -0.5 -66 0.5
rect metal4 -67 -1 -60 1

# VSS from the guard strap to the bottom plate on metal3
vias metal1 metal3 -67 -10 1
rect metal1 -71.25 -10.5 -66.5 -9.5
rect metal1 -71.25 -10.5 -70.95 -6
rect metal3 -67.5 -10.5 -63.3 -9.5

pin int metal4 -62 0 1
pin vss metal3 -64 -10 2
pin vp metal1 -70.645 5 3
pin pre metal1 -70 5.695 4
pin int_low metal1 -70 -5.485 5
