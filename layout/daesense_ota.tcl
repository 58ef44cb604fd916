# daesense_ota: folded-cascode clamp amplifier with its compensation MIM

begin_cell daesense_ota

# Stub from a source stripe to the guard ring metal of its own device
proc ota_stub {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# sink row XND, XNS1A 2A 1B 2B 2C 1C, XNP, every finger its own diffusion
device xsink sky130_fd_pr__nfet_01v8 0 0 w 4 l 4 nf 8 doverlap 0 topc 1 botc 0 \
    viagb 100 viagt 100

# input pair XP1A XP2A XP2B XP1B with shared tail stripes, in its own well
device xpair sky130_fd_pr__pfet_01v8 0 6.2 w 2 l 1 nf 4 topc 1 botc 0 viagb 100

# NMOS cascodes and their gate diode
device xncas sky130_fd_pr__nfet_01v8 0 14.4 w 8 l 2 nf 2 doverlap 0 topc 1 botc 0 viagb 100
device xncdiode sky130_fd_pr__nfet_01v8 -9.43 14.4 w 0.42 l 10 nf 1 topc 1 botc 0 viagb 100

# PMOS cascodes and their gate diode
device xpcas sky130_fd_pr__pfet_01v8 0 23.6 w 4 l 1 nf 2 doverlap 0 topc 1 botc 0 viagt 100
device xpcdiode sky130_fd_pr__pfet_01v8 8.43 25.39 w 0.42 l 10 nf 1 topc 0 botc 1 viagt 100

# bias row (XPN XPT1 XPD XPT2 XPC), mirror load (1A 2A 2B 1B) and a dummy, which gives the
# outer load unit a neighbour like the other three
device xpbias sky130_fd_pr__pfet_01v8 -5.72 29.08 w 2 l 2 nf 10 doverlap 0 topc 0 botc 1 viagt 100

# The generated wells of the cascode row and the bias row end closer than nwell spacing
# allows, so they are joined.
rect nwell -2.41 24.26 14.41 27.3

device xcc sky130_fd_pr__cap_mim_m3_1 29.0 15.2 w 22 l 22

# vdd: source stubs to the ring metal, and the cascode rings to the bias row
foreach x {-19.735 -16.875 -14.015 -11.155 -8.295 -5.435 -2.575 2.575 5.435 6.005 8.295} {
    ota_stub $x 30.2 30.7
}
rect metal1 7.95 27.83 8.41 28.3
ota_stub 3.285 25.7 26.2
rect metal1 -2.12 26.14 14.12 26.37
rect metal1 8.7 30.62 9.45 30.85
rect metal1 9.2 26.14 9.45 30.85

# vss: source stubs, ring links and the MIM bottom plate
foreach x {-19.155 -14.295 -9.435 -4.575 0.285 5.145 10.005 14.865} {
    ota_stub $x -2.1 -2.6
}
ota_stub -14.575 14.1 13.6
rect metal1 -4.2 9.655 -3.0 9.885
rect metal1 -4.015 9.655 -3.785 13.675
via metal1 metal3 -4.0 9.77
via metal1 metal3 -4.0 2.63
vline metal3 -4.0 2.63 9.77 0.3
via metal1 metal3 17.5 2.63
rect metal3 17.2 2.63 17.8 4.3

# bias gates: ib strap with the XPD diode, vbn strap with the XND diode
rect metal1 -19.5 27.83 -6.25 28.05
rect metal1 -12.0 27.83 -11.61 28.3
rect metal1 -18.9 2.005 18.9 2.235
rect metal1 -14.98 1.8 -14.75 2.1

# vbn from XPN down to the sink gates
via metal1 metal3 -17.445 29.3
via metal1 metal3 -17.445 2.12
vline metal3 -17.445 2.12 29.3 0.3

# vcn from XPC to the NMOS cascode gates and their diode
via metal1 metal3 -6.005 29.3
via metal1 metal3 -6.005 14.73
vline metal3 -6.005 14.73 29.3 0.3
rect metal1 -4.6 14.6 -4.17 14.845
rect metal1 -4.4 14.3 -4.17 14.845
rect metal1 -2.35 18.405 2.35 18.635
via metal2 metal3 -6.005 18.52
hline metal2 -6.005 -1.9 18.52
via metal1 metal2 -1.9 18.52

# vcp from XNP up the side of the MIM to the PMOS cascode gates and their diode
via metal1 metal2 19.155 0
hline metal2 14.8 19.155 0
via metal2 metal3 14.8 0
vline metal3 14.8 0 25.04 0.3
via metal1 metal3 14.8 25.04
rect metal1 13.2 24.925 14.8 25.155
rect metal1 13.46 24.925 13.69 25.4
rect metal1 -1.35 25.625 1.35 25.855
via metal1 metal2 1.0 25.74
via metal1 metal2 5.0 25.04
hline metal2 1.0 5.0 25.74
vline metal2 5.0 25.04 25.74

# tail from XPT1 and XPT2 down to the pair, with stubs that tie the pair well to it
foreach x {-14.585 -8.865} {
    via metal1 metal2 $x 29.9
}
hline metal2 -14.585 -8.865 29.9
via metal2 metal3 -12.0 29.9
vline metal3 -12.0 6.6 29.9 0.3
via metal2 metal3 -12.0 6.6
hline metal2 -12.0 1.29 6.6
foreach x {-1.29 1.29} {
    via metal1 metal2 $x 6.6
    ota_stub $x 5.1 4.6
}

# Both fold nodes run as straight metal3 trunks through the pair and up to the cascode
# sources, so fold1 and fold2 see the same wiring.
foreach x {-10.005 -0.285 14.295} {
    via metal1 metal2 $x 0.9
}
hline metal2 -10.005 14.295 0.9
foreach x {-5.145 4.575 9.435} {
    via metal1 metal2 $x -0.9
}
hline metal2 -5.145 9.435 -0.9
via metal1 metal2 2.58 5.4
via metal1 metal3 -2.58 5.4
hline metal2 -2.58 2.58 5.4
via metal1 metal2 0 6.0
hline metal2 0 2.575 6.0
via metal2 metal3 2.575 6.0
via metal2 metal3 -2.575 0.9
via metal2 metal3 2.575 -0.9
via metal1 metal3 -2.575 11.0
via metal1 metal3 2.575 11.0
vline metal3 -2.575 0.9 11.0 0.3
vline metal3 2.575 -0.9 11.0 0.3

# pair gates: inn across the inner fingers, inp over them on metal2
rect metal1 -1.125 7.225 1.125 7.455
vline metal1 0 7.34 9.0 0.23
via metal1 metal2 0 9.0
hline metal2 -20.4 0 9.0
foreach x {-1.935 1.935} {
    via metal1 metal2 $x 7.34
    vline metal2 $x 7.34 8.4
}
hline metal2 -20.4 1.935 8.4

# mir and out from the NMOS cascode drains to the PMOS cascode drains, mir on to the load gates
foreach {stripe trunk top} {-0.285 -0.9 27.94  0.285 0.9 22.0} {
    via metal1 metal2 $stripe 17.6
    hline metal2 $stripe $trunk 17.6
    via metal2 metal3 $trunk 17.6
    vline metal3 $trunk 17.6 $top 0.3
    via metal1 metal2 $stripe 22.0
    hline metal2 $stripe $trunk 22.0
    via metal2 metal3 $trunk 22.0
}
rect metal1 -5.2 27.83 5.2 28.05
via metal1 metal3 -0.9 27.94

# top1 and top2 from the cascode sources up to the mirror load drains
via metal1 metal3 -1.575 24.8
vline metal3 -1.575 24.8 29.9 0.3
via metal2 metal3 -1.575 29.9
foreach x {-3.145 3.145} {
    via metal1 metal2 $x 29.9
}
hline metal2 -3.145 3.145 29.9
via metal1 metal3 1.575 24.8
vline metal3 1.575 24.8 28.6 0.3
via metal2 metal3 1.575 28.6
hline metal2 0.285 1.575 28.6
via metal1 metal2 0.285 28.6
rect metal1 -0.285 29.185 0.285 29.415

# The output reaches the MIM top plate on metal4, clear of the bottom plate on metal3.
via metal3 metal4 0.9 20.0
hline metal4 0.9 18.0 20.0 0.6

pin vdd metal1 -7.15 30.735 1
pin vss metal1 0 -2.63 2
pin inp metal2 -20.3 8.4 3
pin inn metal2 -20.3 9.0 4
pin out metal4 10.0 20.0 5
pin ib metal1 -18.59 27.94 6
