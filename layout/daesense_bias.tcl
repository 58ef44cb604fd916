# daesense_bias: IBIAS switch, NMOS reference and sinks, PMOS taps and their diodes

begin_cell daesense_bias

# Every mirror unit is one finger of W=1 L=4 in its own diffusion (doverlap 0), so the units of
# a row see the same diffusion ends and any unit can take any drain. The rows share the finger
# pitch, and the NMOS row sits 2.7 um off the PMOS grid so that the drain straps of the two rows
# never meet in the channel between them.
set pitch 4.86
set stripe 2.145
set diode_pitch 1.86
set diode_stripe 0.645

set west 0.0
set east 92.0
set south 0.0
set north 11.2

set nmos_x 38.04
set nmos_y 1.43
set pmos_x 47.49
set pmos_y 9.7
set diode_x 79.3
set diode_y 2.93

# Channel straps on metal1, from north to south in the order of the east pins
set strap [dict create ib_ota 8.5 ib_mirror 7.9 ib_comp 7.3 vt 6.7 vp 6.1 dump 5.5]

# Via1 as one 0.32 um square, so that both metals enclose the cut by 0.085 um
proc bias_via {x y} {
    vias metal1 metal2 $x $y 0.32
}

proc bias_drop {x y1 y2} {
    bias_via $x $y1
    bias_via $x $y2
    vline metal2 $x $y1 $y2 0.32
}

proc nmos_finger {k} { return [expr {$::nmos_x + ($k - 6) * $::pitch}] }
proc pmos_finger {k} { return [expr {$::pmos_x + ($k - 8.5) * $::pitch}] }
proc diode_finger {k} { return [expr {$::diode_x + ($k - 4) * $::diode_pitch}] }

# rails
rect metal1 $west $south $east [expr {$south + 0.6}]
rect metal1 $west [expr {$north - 0.6}] $east $north


# NMOS reference row: XMref, the three 100 nA sinks and XMpsink, common-centroid about XMpsink,
# with a dummy at each end. Sources go down to the ring on the vss rail, drains up on metal2.
device xnmos sky130_fd_pr__nfet_01v8 $nmos_x $nmos_y w 1 l 4 nf 13 doverlap 0 topc 1 botc 0 viagb 100
set nmos_owner {dummy ib_ota ib_mirror ib_comp nref nref pref nref nref ib_comp ib_mirror ib_ota dummy}

set nmos_drain [expr {$nmos_y - 0.155}]
set nmos_gate [expr {$nmos_y + 0.62}]
set nmos_gate_via [expr {$nmos_y + 0.68}]
for {set k 0} {$k < 13} {incr k} {
    set center [nmos_finger $k]
    set source [expr {$center - $stripe}]
    set drain [expr {$center + $stripe}]
    set net [lindex $nmos_owner $k]
    vline metal1 $source 0.3 [expr {$nmos_y - 0.53}] 0.23
    switch $net {
        dummy {
            vline metal1 $drain 0.3 [expr {$nmos_y - 0.53}] 0.23
        }
        nref {
            bias_drop $drain $nmos_drain $nmos_gate_via
        }
        pref {
            bias_drop $drain $nmos_drain [expr {$pmos_y - 0.64}]
        }
        default {
            bias_drop $drain $nmos_drain [dict get $strap $net]
        }
    }
}

# gate bar nref over the real fingers; the dummy gates go to their outer stripes
rect metal1 [expr {[nmos_finger 1] - 1.98}] [expr {$nmos_y + 0.505}] \
    [expr {[nmos_finger 11] + 1.98}] [expr {$nmos_y + 0.735}]
set left [expr {[nmos_finger 0] - $stripe}]
rect metal1 [expr {$left - 0.115}] [expr {$nmos_y + 0.17}] [expr {$left + 0.365}] [expr {$nmos_y + 0.735}]
set right [expr {[nmos_finger 12] + $stripe}]
rect metal1 [expr {$right - 0.365}] [expr {$nmos_y + 0.17}] [expr {$right + 0.115}] [expr {$nmos_y + 0.735}]


# PMOS row: XMpref, XMpvt, ten XMpvp and four XMpd. XMpref and XMpvt take the two middle
# fingers, and VP and the dump are spread symmetrically about them. Sources go up to the ring
# on the vdd rail, drains down on metal2.
device xpmos sky130_fd_pr__pfet_01v8 $pmos_x $pmos_y w 1 l 4 nf 18 doverlap 0 topc 0 botc 1 viagt 100
set pmos_owner {dummy vp dump vp vp dump vp vp pref vt vp vp dump vp vp dump vp dummy}

set pmos_drain [expr {$pmos_y + 0.18}]
set pmos_gate_via [expr {$pmos_y - 0.64}]
for {set k 0} {$k < 18} {incr k} {
    set center [pmos_finger $k]
    set source [expr {$center - $stripe}]
    set drain [expr {$center + $stripe}]
    set net [lindex $pmos_owner $k]
    vline metal1 $source [expr {$pmos_y + 0.55}] [expr {$north - 0.3}] 0.23
    switch $net {
        dummy {
            vline metal1 $drain [expr {$pmos_y + 0.55}] [expr {$north - 0.3}] 0.23
        }
        pref {
            bias_drop $drain $pmos_drain $pmos_gate_via
        }
        default {
            bias_drop $drain $pmos_drain [dict get $strap $net]
        }
    }
}

rect metal1 [expr {[pmos_finger 1] - 1.98}] [expr {$pmos_y - 0.755}] \
    [expr {[pmos_finger 16] + 1.98}] [expr {$pmos_y - 0.525}]
set left [expr {[pmos_finger 0] - $stripe}]
rect metal1 [expr {$left - 0.115}] [expr {$pmos_y - 0.755}] [expr {$left + 0.365}] [expr {$pmos_y - 0.2}]
set right [expr {[pmos_finger 17] + $stripe}]
rect metal1 [expr {$right - 0.365}] [expr {$pmos_y - 0.755}] [expr {$right + 0.115}] [expr {$pmos_y - 0.2}]


# Diode row: XMvt in the middle, XMvp1 and XMvp2 beside it, the four dump diodes outside them,
# a dummy at each end. Each gate is joined to its own drain at the top of the finger.
device xdiode sky130_fd_pr__nfet_01v8 $diode_x $diode_y w 4 l 1 nf 9 doverlap 0 topc 1 botc 0 viagb 100
set diode_owner {dummy dump dump vp vt vp dump dump dummy}

set diode_top [expr {$diode_y + 1.52}]
for {set k 0} {$k < 9} {incr k} {
    set center [diode_finger $k]
    set source [expr {$center - $diode_stripe}]
    set drain [expr {$center + $diode_stripe}]
    set net [lindex $diode_owner $k]
    vline metal1 $source 0.3 [expr {$diode_y - 2.03}] 0.23
    if {$net eq "dummy"} {
        vline metal1 $drain 0.3 [expr {$diode_y - 2.03}] 0.23
        set outer [expr {$k == 0 ? $source : $drain}]
        rect metal1 [expr {$outer - 0.25}] [expr {$diode_y + 1.67}] [expr {$outer + 0.25}] [expr {$diode_y + 2.235}]
    } else {
        rect metal1 [expr {$center + 0.3}] [expr {$diode_y + 1.67}] [expr {$drain + 0.115}] [expr {$diode_y + 2.235}]
        bias_drop $drain $diode_top [dict get $strap $net]
    }
}


# Channel straps, each from its westmost drain to its via at the east end
set strap_west [dict create ib_ota [expr {[nmos_finger 1] + $stripe}] \
    ib_mirror [expr {[nmos_finger 2] + $stripe}] ib_comp [expr {[nmos_finger 3] + $stripe}] \
    vp [expr {[pmos_finger 1] + $stripe}] dump [expr {[pmos_finger 2] + $stripe}] \
    vt [expr {[pmos_finger 9] + $stripe}]]

# The straps are 0.6 um apart and the pins 1.5 um, so the east ends fan out on metal3. Nets that
# go up turn off westmost first, and nets that go down eastmost first, so no two cross.
set fanout {ib_ota 89.0 10.0 ib_mirror 89.8 8.5 ib_comp 91.4 7.0 vt 90.6 5.5 vp 89.8 4.0 dump 89.0 2.5}
foreach {net x y} $fanout {
    set track [dict get $strap $net]
    hline metal1 [dict get $strap_west $net] $x $track 0.32
    via metal1 metal3 $x $track
    vline metal3 $x $track $y 0.4
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] $east [expr {$y + 0.2}]
}


# Power-down devices at the west end: XMoff and XMsw on the vss rail, XMpoff on the vdd rail
device xoff sky130_fd_pr__nfet_01v8 1.6 1.14 w 0.42 l 1 nf 1 topc 1 botc 0 viagb 100
device xswitch sky130_fd_pr__nfet_01v8 4.5 1.43 w 1 l 0.5 nf 1 topc 1 botc 0 viagb 100
device xpoff sky130_fd_pr__pfet_01v8 1.6 10.035 w 0.42 l 1 nf 1 topc 0 botc 1 viagt 100

# The generated wells of XMpoff and the PMOS row end 0.12 um apart, so one well covers both.
rect nwell 0.12 8.905 3.5 11.165

# sources to their rings
vline metal1 0.955 0.3 0.9 0.23
vline metal1 0.955 10.2 10.9 0.23

# nref: XMoff drain to XMsw source on metal1, then over the west dummy to the gate bar on metal2
hline metal1 2.245 4.105 1.0 0.23
bias_via 3.0 1.0
vline metal2 3.0 1.0 2.9 0.32
hline metal2 3.0 12.2 2.9 0.32
vline metal2 12.2 $nmos_gate_via 2.9 0.32
bias_via 12.2 $nmos_gate_via

# pref: XMpoff drain over the west dummy to the PMOS gate bar
bias_via 2.245 10.215
vline metal2 2.245 10.215 $pmos_gate_via 0.32
hline metal2 2.245 9.5 $pmos_gate_via 0.32
bias_via 9.5 $pmos_gate_via

# ibias from the XMsw drain
via metal1 metal3 4.895 1.275
rect metal3 $west 1.075 5.095 1.475

# pd on the XMoff gate
vline metal1 1.6 1.47 4.0 0.23
via metal1 metal3 1.6 4.0
rect metal3 $west 3.8 1.8 4.2

# pd_b to the XMsw and XMpoff gates
vline metal1 4.5 2.05 3.6 0.23
via metal1 metal3 4.5 3.6
vline metal3 4.5 3.6 9.5 0.4
hline metal3 1.6 4.5 9.5 0.4
via metal1 metal3 1.6 9.5
rect metal3 $west 6.3 4.7 6.7

pin vdd metal1 0.2 [expr {$north - 0.3}] 1
pin vss metal1 0.2 [expr {$south + 0.3}] 2
pin ibias metal3 0.2 1.275 3
pin pd metal3 0.2 4.0 4
pin pd_b metal3 0.2 6.5 5
foreach {net x y} $fanout index {6 7 8 9 10 11} {
    pin $net metal3 [expr {$east - 0.2}] $y $index
}
