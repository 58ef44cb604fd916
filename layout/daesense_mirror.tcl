# daesense_mirror: PMOS range mirror, PO steering, NMOS reversing mirror with held gate

begin_cell daesense_mirror

# Kit device with its origin at (x, y). The generator places a device by its lower-left
# corner, and the long-channel and one-sided-contact devices are not symmetric about their
# origin, so the cell is placed again by its origin.
proc mirror_place {generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator placed {*}$args
    select cell placed
    set definition [instance list celldef]
    delete
    select clear
    box values 0 0 0 0
    getcell $definition child 0 0 parent [nm $x]i [nm $y]i
    select clear
}

# Via stack with one square landing on every metal it joins, for stacks to metal4 and metal5:
# the core's minimum landings would leave an isolated metal3 pad under its minimum area, and
# via4 needs a cut of its own size.
proc mirror_stack {from to x y {patch 0.5}} {
    set order {locali metal1 metal2 metal3 metal4 metal5}
    set cuts {viali m2contact m3contact via3 via4}
    set half [expr {$patch / 2.0}]
    for {set level [lsearch $order $from]} {$level <= [lsearch $order $to]} {incr level} {
        rect [lindex $order $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level [lsearch $order $from]} {$level < [lsearch $order $to]} {incr level} {
        set cut [expr {$level == 4 ? 0.6 : 0.16}]
        rect [lindex $cuts $level] [expr {$x - $cut}] [expr {$y - $cut}] \
            [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# Via1 on a narrow source or drain stripe, its landings long along the stripe
proc mirror_svia {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal2 stub from a source or drain stripe to a metal3 track
proc mirror_stub {x y track} {
    mirror_svia $x $y
    vline metal2 $x $y $track 0.28
    rect m3contact [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
}


# PMOS range mirror: one row of 112 fingers of 17.5/0.7, four fingers a unit. Counting
# drain stripes from the centre outwards: XPOUT1 (so1), half of one range B unit on each
# side, then I I B repeated four times (I: input to sin, B: range B to so9) and a dummy unit.
# Each half mirrors the other, so every group has its centroid on XPOUT1.
mirror_place sky130_fd_pr__pfet_01v8 0 0 w 17.5 l 0.7 nf 112 topc 1 botc 0 guard 1 viagl 100 viagr 100

proc mirror_stripe {k} { return [expr {-55.44 + 0.99 * $k}] }

# owner of every drain stripe
set owner [dict create 1 dummy 3 dummy 109 dummy 111 dummy 55 a 57 a 53 b 59 b]
set kinds {b i i b i i b i i b i i}
for {set unit 1} {$unit <= 12} {incr unit} {
    set kind [lindex $kinds [expr {$unit - 1}]]
    foreach k [list [expr {4 * $unit + 1}] [expr {4 * $unit + 3}]] {
        dict set owner $k $kind
        dict set owner [expr {112 - $k}] $kind
    }
}

# straps over the fingers: vdd at top and bottom, sin, so9 and so1 between
set strap [dict create vdd_top 6.5 i 3.5 b 0.5 a -2.5 vdd_bottom -5.5]
hline metal2 -56.125 56.125 6.5 0.8
hline metal2 -56.125 56.125 -5.5 0.8
hline metal2 [expr {[mirror_stripe 7] - 0.2}] [expr {[mirror_stripe 105] + 0.2}] 3.5 0.8
hline metal2 [expr {[mirror_stripe 5] - 0.2}] [expr {[mirror_stripe 107] + 0.2}] 0.5 0.8
hline metal2 [expr {[mirror_stripe 55] - 0.2}] [expr {[mirror_stripe 57] + 0.2}] -2.5 0.8
for {set k 0} {$k <= 112} {incr k} {
    if {$k % 2 == 0 || [dict get $owner $k] eq "dummy"} {
        via metal1 metal2 [mirror_stripe $k] 6.5
        via metal1 metal2 [mirror_stripe $k] -5.5
    } else {
        via metal1 metal2 [mirror_stripe $k] [dict get $strap [dict get $owner $k]]
    }
}
foreach x {-56.01 56.01} {
    via metal1 metal2 $x 6.5
    via metal1 metal2 $x -5.5
}

# Gate strap d over fingers 4 to 107, dummy gates to the ring
rect metal1 [expr {[mirror_stripe 4] + 0.165}] 8.775 [expr {[mirror_stripe 107] + 0.825}] 9.005
rect metal1 -56.125 8.775 [expr {[mirror_stripe 3] + 0.825}] 9.005
rect metal1 [expr {[mirror_stripe 108] + 0.165}] 8.775 56.125 9.005

# d runs above the ring and down both ends, so the gate is fed symmetrically
hline metal1 -57.85 57.85 10.25 0.5
foreach finger {4 55 56 107} {
    vline metal1 [expr {[mirror_stripe $finger] + 0.495}] 8.9 10.1 0.3
}
foreach x {-57.6 57.6} {
    via metal1 metal3 $x 10.25
    vline metal3 $x 10.25 -13.8 0.5
    via metal2 metal3 $x -13.8
}


# PMOS cascodes, one under each unit in the same order, gates on ib. Each source stripe
# runs straight up into the drain stripe of its own unit.
set cascode_y -12.9
rect nwell -56.275 -15.72 56.275 -9.5
hline metal2 -57.85 57.85 -13.8 0.8
hline metal2 -49.9 49.9 -11.2 0.8
hline metal1 -50.325 50.325 -15.54 0.23

# kinds: i input, b range B, h half of the split range B unit, a always-on output
proc mirror_cascode {k side kind} {
    set x [expr {[mirror_stripe $k] + 0.395 * $side}]
    set drain [expr {[mirror_stripe $k] + 0.79 * $side}]
    if {$kind eq "h"} {
        mirror_place sky130_fd_pr__pfet_01v8 $x [expr {$::cascode_y + 1.25}] \
            w 2.5 l 0.5 nf 1 guard 0 topc 0 botc 1
        vline metal1 $x -12.95 -15.5 0.23
    } else {
        mirror_place sky130_fd_pr__pfet_01v8 $x $::cascode_y w 5 l 0.5 nf 1 guard 0 topc 0 botc 1
    }
    vline metal1 [mirror_stripe $k] -10.3 -8.85 0.23
    switch $kind {
        i { via metal1 metal2 $drain -13.8 }
        b - h { via metal1 metal2 $drain -11.2 }
    }
}
for {set unit 1} {$unit <= 12} {incr unit} {
    set kind [lindex $kinds [expr {$unit - 1}]]
    mirror_cascode [expr {4 * $unit + 1}] 1 $kind
    mirror_cascode [expr {111 - 4 * $unit}] -1 $kind
}
mirror_cascode 53 1 h
mirror_cascode 59 -1 h
mirror_cascode 55 1 a

# po leaves the always-on cascode on metal3, between the two drain straps
via metal1 metal3 -0.2 -12.5


# Switches and bias below the cascodes: PMOS in one row inside the cascode well, NMOS in a
# row below, their stripes joined by metal2 and taken to metal3 tracks between the rows.
set prow -19.0
set nrow -26.3
set track [dict create po9 -21.0 po -21.8 int -22.6 dump -23.4 nout -24.2 nin -25.0]
rect nwell -56.275 -20.6 7.5 -9.5

hline metal3 2.4 6.7 [dict get $track po9] 0.4
hline metal3 -7.2 3.6 [dict get $track po] 0.4
hline metal3 -12.7 -3.0 [dict get $track int] 0.4
hline metal3 -11.7 -6.3 [dict get $track dump] 0.4
hline metal3 -24.25 -11.8 [dict get $track nout] 0.4
hline metal3 -20.75 -7.3 [dict get $track nin] 0.4

vline metal3 -0.2 -12.5 [dict get $track po] 0.5
via metal2 metal3 6.5 -11.2
vline metal3 6.5 -11.2 [dict get $track po9] 0.5

# stripes of a transmission gate drawn as a PMOS above an NMOS of the same pitch
proc mirror_pair {x stripes nets} {
    foreach offset $stripes net $nets {
        set column [expr {$x + $offset}]
        mirror_svia $column $::prow
        mirror_svia $column $::nrow
        vline metal2 $column $::prow $::nrow 0.28
        rect m3contact [expr {$column - 0.14}] [expr {[dict get $::track $net] - 0.14}] \
            [expr {$column + 0.14}] [expr {[dict get $::track $net] + 0.14}]
    }
}

# INT and the dump from the reversing output
mirror_place sky130_fd_pr__pfet_01v8 -12.0 $prow w 0.42 l 0.15 nf 2 guard 0
mirror_place sky130_fd_pr__nfet_01v8 -12.0 $nrow w 0.42 l 0.15 nf 2 guard 0
mirror_pair -12.0 {-0.48 0 0.48} {int nout dump}

# The output gate is driven crosswise: rev_int on the NMOS INT finger and the PMOS dump
# finger, rev_int_b on the other two.
vline metal1 -12.24 [expr {$prow - 0.5}] -22.9 0.23
hline metal1 -12.24 -11.76 -22.9 0.23
vline metal1 -11.76 -22.9 [expr {$nrow + 0.5}] 0.23
vline metal1 -12.24 [expr {$nrow - 0.5}] [expr {$nrow - 1.3}] 0.23
via metal1 metal2 -12.24 [expr {$nrow - 1.3}]
vline metal1 -11.76 [expr {$prow + 0.5}] [expr {$prow + 1.3}] 0.23
via metal1 metal2 -11.76 [expr {$prow + 1.3}]
hline metal2 -13.5 -12.24 [expr {$nrow - 1.3}] 0.4
vline metal2 -13.5 [expr {$nrow - 1.3}] [expr {$prow + 1.3}] 0.4
hline metal2 -13.5 -11.76 [expr {$prow + 1.3}] 0.4

# PO to NIN and to the dump
mirror_place sky130_fd_pr__pfet_01v8 -7.0 $prow w 0.42 l 0.15 nf 2 guard 0
mirror_place sky130_fd_pr__nfet_01v8 -7.0 $nrow w 0.42 l 0.15 nf 2 guard 0
mirror_pair -7.0 {-0.48 0 0.48} {nin po dump}
rect metal1 -7.385 [expr {$prow - 1.0}] -7.095 [expr {$prow - 0.415}]
rect metal1 -6.905 [expr {$prow + 0.415}] -6.615 [expr {$prow + 1.0}]
rect metal1 -7.385 [expr {$nrow - 1.0}] -7.095 [expr {$nrow - 0.37}]
rect metal1 -6.905 [expr {$nrow + 0.37}] -6.615 [expr {$nrow + 1.0}]

# PO to INT
mirror_place sky130_fd_pr__pfet_01v8 -3.0 [expr {$prow + 0.18}] w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
mirror_place sky130_fd_pr__nfet_01v8_lvt -3.0 [expr {$nrow - 0.155}] w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
mirror_pair -3.0 {-0.22 0.22} {int po}
rect metal1 -3.145 [expr {$prow + 0.705}] -2.855 [expr {$prow + 1.3}]
rect metal1 -3.145 [expr {$nrow - 1.3}] -2.855 [expr {$nrow - 0.66}]

# range B switch: stripes of unequal pitch, each taken to its track alone
mirror_place sky130_fd_pr__pfet_01v8 3.0 $prow w 2 l 0.5 nf 1 guard 0
mirror_place sky130_fd_pr__nfet_01v8_lvt 3.0 [expr {$nrow - 0.155}] w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
mirror_stub 2.605 $prow [dict get $track po9]
mirror_stub 3.395 $prow [dict get $track po]
mirror_stub 2.78 $nrow [dict get $track po9]
mirror_stub 3.22 $nrow [dict get $track po]

# PMOS cascode bias: ib diode stack, vdd | ibm | ib
mirror_place sky130_fd_pr__pfet_01v8 -50.0 $prow w 1 l 4 nf 2 guard 0
rect metal1 -54.125 [expr {$prow + 0.705}] -45.595 [expr {$prow + 0.935}]
rect metal1 -45.825 [expr {$prow + 0.44}] -45.595 [expr {$prow + 0.935}]
vline metal1 -48.0 [expr {$prow + 0.8}] -15.5 0.3
mirror_svia -54.29 $prow
vline metal2 -54.29 $prow -17.0 0.26

# NMOS cascode bias feed, vdd | vcnp | vcn
mirror_place sky130_fd_pr__pfet_01v8 -37.5 $prow w 1 l 5 nf 2 guard 0
rect metal1 -42.625 [expr {$prow + 0.705}] -32.375 [expr {$prow + 0.935}]
vline metal1 -40.0 [expr {$prow + 0.8}] -15.5 0.3
mirror_svia -42.79 $prow
vline metal2 -42.79 $prow -17.0 0.26
hline metal2 -56.0 -42.64 -17.0 0.4

# vdd for the bias from the ring, down the left side
via metal1 metal3 -56.01 -7.5
vline metal3 -56.0 -7.5 -17.0 0.5
via metal2 metal3 -56.0 -17.0


# NMOS reversing mirror: 13 rows of series stacks of four L=17 fingers, each row in its own
# ring. The three inner stripes of a lane are left unconnected, which makes the fingers the
# series stack of the schematic. Neighbouring rings share their strips, so every finger is
# within 2 um of a tap. Every unit row holds two W=1 lanes, one for each half of its unit.
# Rows 0 and 1 hold the range A pair crossed, so that XNOUT and XNIN1 share one centroid:
# row 0 has XNOUTP below XNIN1P, row 1 has XNIN1Q below XNOUTQ. Rows -5 to -1 and 2 to 5
# are the range B inputs with both lanes of one unit, rows -6 and 6 W=2 dummies.
set stack_x 20.0
set stack_y -63.0
set cascode_x -20.5
set ng_x -17.5
set ngb_x -16.4
proc mirror_nstripe {k} { return [expr {$::stack_x - 34.58 + 17.29 * $k}] }

# Ring half heights: 2.02 for a row of two W=1 lanes, 1.785 for a W=2 dummy
set half [dict create]
for {set r -6} {$r <= 6} {incr r} {
    dict set half $r [expr {abs($r) <= 5 ? 2.02 : 1.785}]
}
set row_y [dict create 0 $stack_y]
for {set r 1} {$r <= 6} {incr r} {
    dict set row_y $r [expr {[dict get $row_y [expr {$r - 1}]] + [dict get $half [expr {$r - 1}]] + [dict get $half $r]}]
}
for {set r -1} {$r >= -6} {incr r -1} {
    dict set row_y $r [expr {[dict get $row_y [expr {$r + 1}]] - [dict get $half [expr {$r + 1}]] - [dict get $half $r]}]
}
proc mirror_row {r} { return [dict get $::row_y $r] }

# lane centres and gate contact rows of a split row, from its origin
set lane_up 0.735
set lane_down -1.045
set gate_up 1.51
set gate_down -0.27

for {set r -6} {$r <= 6} {incr r} {
    if {abs($r) <= 5} {
        mirror_place sky130_fd_pr__nfet_01v8 $stack_x [mirror_row $r] w 1 l 17 nf 4 m 2 guard 1 viagr 100 \
            topc 1 botc 0
    } else {
        mirror_place sky130_fd_pr__nfet_01v8 $stack_x [mirror_row $r] w 2 l 17 nf 4 m 1 guard 1 viagr 100
    }
}
for {set r -5} {$r <= 5} {incr r} {
    mirror_place sky130_fd_pr__nfet_01v8 $cascode_x [mirror_row $r] w 1 l 1 nf 2 m 2 guard 1 viagl 100 \
        topc 1 botc 0
}
set stack_top [expr {[mirror_row 6] + 1.87}]
set stack_bottom [expr {[mirror_row -6] - 1.87}]
set cascode_top [expr {[mirror_row 5] + 1.87}]
set cascode_bottom [expr {[mirror_row -5] - 1.87}]
rect metal1 [expr {$stack_x + 35.035}] $stack_bottom [expr {$stack_x + 35.265}] $stack_top
rect metal1 [expr {$cascode_x - 1.975}] $cascode_bottom [expr {$cascode_x - 1.745}] $cascode_top

# dummies: gates, stripes and ring in one piece
foreach r {-6 6} {
    rect metal1 [expr {[mirror_nstripe 0] - 0.115}] [expr {[mirror_row $r] - 1.39}] \
        [expr {$stack_x + 35.265}] [expr {[mirror_row $r] + 1.39}]
}

# Cascode of one lane: a and c are the source, b the drain. The drain goes to nin on
# the metal3 bus above the cascodes, or to nout on metal2.
proc mirror_cascode_lane {y drain {offset 0.26}} {
    set a [expr {$::cascode_x - 1.29}]
    set c [expr {$::cascode_x + 1.29}]
    via metal1 metal2 $a [expr {$y + $offset}]
    via metal1 metal2 $c [expr {$y + $offset}]
    hline metal2 $a $c [expr {$y + $offset}] [expr {$offset < 0.5 ? 0.26 : 0.3}]
    if {$drain eq "nin"} {
        via metal1 metal3 $::cascode_x [expr {$y - $offset}]
    } else {
        via metal1 metal2 $::cascode_x [expr {$y - $offset}]
        hline metal2 $::cascode_x -24.0 [expr {$y - $offset}] 0.3
        via metal2 metal3 -24.0 [expr {$y - $offset}]
    }
}

# stack drain to its cascode, source to the ring
proc mirror_stack_lane {y} {
    hline metal1 [mirror_nstripe 4] [expr {$::stack_x + 35.15}] $y 0.3
    hline metal1 [expr {$::cascode_x + 1.29}] [mirror_nstripe 0] $y 0.3
}

# gate strap over the four fingers, to its bus
proc mirror_gate_strap {bus bottom top} {
    rect metal1 [expr {$bus - 0.2}] $bottom [expr {[mirror_nstripe 4] - 0.165}] $top
    via metal1 metal2 $bus [expr {($bottom + $top) / 2.0}]
}

for {set r -5} {$r <= 5} {incr r} {
    set y [mirror_row $r]
    foreach lane [list $lane_up $lane_down] {
        mirror_stack_lane [expr {$y + $lane}]
    }
    set bus [expr {$r == 0 || $r == 1 ? $ng_x : $ngb_x}]
    mirror_gate_strap $bus [expr {$y + $gate_up - 0.115}] [expr {$y + $gate_up + 0.115}]
    mirror_gate_strap $bus [expr {$y + $gate_down - 0.115}] [expr {$y + $gate_down + 0.115}]
    set drains [dict create 0 {nout nin} 1 {nin nout}]
    set drains [expr {[dict exists $drains $r] ? [dict get $drains $r] : {nin nin}}]
    mirror_cascode_lane [expr {$y + $lane_down}] [lindex $drains 0]
    mirror_cascode_lane [expr {$y + $lane_up}] [lindex $drains 1]
}

# ng and ngb buses beside the stack, ng over its own two rows only
vline metal2 $ng_x [expr {[mirror_row 0] + $gate_down}] [expr {[mirror_row 1] + $gate_up}] 0.4
vline metal2 $ngb_x [expr {[mirror_row -5] + $gate_down}] [expr {[mirror_row 5] + $gate_up}] 0.4

# NMOS cascode gates: one vertical line on each finger through every row
set vcn_y -31.6
foreach dx {-0.645 0.645} {
    vline metal1 [expr {$cascode_x + $dx}] [expr {[mirror_row -5] - 1.39}] [expr {$vcn_y + 0.1}] 0.3
}
hline metal1 [expr {$cascode_x - 0.795}] [expr {$cascode_x + 0.795}] $vcn_y 0.3
via metal1 metal2 [expr {$cascode_x - 0.645}] $vcn_y

# nin from every input cascode, up to its track
vline metal3 $cascode_x [expr {[mirror_row -5] + $lane_down - 0.26}] [dict get $track nin] 0.5

# nout from the two output lanes, up to its track
vline metal3 -24.0 [expr {[mirror_row 0] + $lane_down - 0.26}] [dict get $track nout] 0.5

# vss: cascode rings to stack rings under the array
set vss_y [expr {$stack_bottom - 1.0}]
vline metal1 -22.36 $cascode_bottom $vss_y 0.23
hline metal1 -22.475 [expr {$stack_x + 35.265}] $vss_y 0.5
vline metal1 [expr {$stack_x + 35.15}] $vss_y $stack_bottom 0.23


# NMOS cascode bias diode, vcn | vcnm | vss, in its own ring for the latch-up rule
mirror_place sky130_fd_pr__nfet_01v8 -35.0 -29.5 w 0.42 l 10 nf 2 guard 1 viagr 100
rect metal1 -45.405 -29.13 -34.835 -28.9
rect metal1 -45.405 -29.3 -45.175 -28.9
mirror_svia -45.29 -29.5
mirror_svia -32.21 $prow
vline metal2 -32.21 $prow -27.8 0.4
hline metal2 -45.29 [expr {$cascode_x - 0.645}] -27.8 0.4
vline metal2 -45.29 -27.8 -29.5 0.26
vline metal2 [expr {$cascode_x - 0.645}] -27.8 $vcn_y 0.4
hline metal1 -24.71 -24.14 -29.5 0.23
mirror_svia -24.71 -29.5
set bias_tap [expr {[mirror_row 5] + 1.9}]
vline metal2 -24.71 -29.5 $bias_tap 0.26
hline metal2 -24.71 -22.36 $bias_tap 0.4
via metal1 metal2 -22.36 $bias_tap


# Hold capacitor and the diode and ngb switches, left of the cascodes. The capacitor's top
# plate is vss and joins the shield, and ng reaches its bottom plate on metal3, so that no
# metal4 leaves the plate. ng leaves its bus on the strip between rows 0 and 1. The hold
# switch controls leave to the left below the capacitor, so that no control runs beside ng.
set ng_y [expr {[mirror_row 0] + [dict get $half 0]}]
set cap_x -31.5
set cap_y [expr {$stack_y + 8.0}]
mirror_place sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 10 l 10 bconnect 0
hline metal2 $ng_x [expr {$cap_x - 1.0}] $ng_y 0.4
via metal2 metal3 [expr {$cap_x - 1.0}] $ng_y
vline metal3 [expr {$cap_x - 1.0}] $ng_y [expr {$cap_y - 4.5}] 0.5

# nin | ng | ngb: PMOS above (rev_hold, rb_b), NMOS below (rev_hold_b, rb), the NMOS on the
# ring strip between rows -1 and -2
set switch_x -30.0
set nswitch_y [expr {[mirror_row -1] - [dict get $half -1]}]
set pswitch_y [expr {$nswitch_y + 3.2}]
mirror_place sky130_fd_pr__pfet_01v8 $switch_x $pswitch_y w 0.42 l 0.15 nf 2 guard 1
mirror_place sky130_fd_pr__nfet_01v8 $switch_x $nswitch_y w 0.42 l 0.15 nf 2 guard 0
foreach offset {-0.48 0 0.48} {
    mirror_svia [expr {$switch_x + $offset}] $pswitch_y
    mirror_svia [expr {$switch_x + $offset}] $nswitch_y
    vline metal2 [expr {$switch_x + $offset}] $pswitch_y $nswitch_y 0.26
}
vline metal2 $switch_x $pswitch_y $ng_y 0.26
rect metal1 [expr {$switch_x - 0.78}] [expr {$pswitch_y - 0.645}] [expr {$switch_x - 0.095}] [expr {$pswitch_y - 0.415}]
rect metal1 [expr {$switch_x - 0.385}] [expr {$nswitch_y - 1.0}] [expr {$switch_x - 0.095}] [expr {$nswitch_y - 0.37}]

# nin from the cascode bus
set nin_y [expr {$nswitch_y - 2.3}]
vline metal2 [expr {$switch_x - 0.48}] $nswitch_y $nin_y 0.26
via metal2 metal3 [expr {$switch_x - 0.48}] $nin_y
hline metal3 [expr {$switch_x - 0.48}] $cascode_x $nin_y 0.5

# ngb from its bus, also to the range A pull-down
hline metal2 $ngb_x [expr {$switch_x + 0.48}] $nswitch_y 0.3
mirror_place sky130_fd_pr__nfet_01v8 [expr {$switch_x + 3.0}] [expr {$nswitch_y + 0.155}] \
    w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
mirror_svia [expr {$switch_x + 2.78}] $nswitch_y
vline metal1 [expr {$switch_x + 3.22}] $nswitch_y [expr {$nswitch_y - 1.5}] 0.23
hline metal1 [expr {$switch_x + 3.22}] -22.36 [expr {$nswitch_y - 1.5}] 0.3

# The PMOS ring carries no metal1, so that the rev_hold gate strap can cross its west side.
# vdd reaches the ring through one contact of its own above the strap.
vline metal3 -56.0 -17.0 $pswitch_y 0.5
hline metal3 -56.0 [expr {$switch_x - 1.05}] $pswitch_y 0.5
via locali metal3 [expr {$switch_x - 1.05}] $pswitch_y


# Metal5 shield over the hold capacitor, the ng bus and the stacks, tied to vss through the
# capacitor's top plate and at both dummy rows
set shield_left [expr {$cap_x - 6.5}]
set shield_right [expr {$stack_x + 35.5}]
rect metal5 $shield_left $stack_bottom $shield_right $stack_top
foreach dx {-3.0 0.0} {
    foreach dy {-2.0 1.0} {
        set x [expr {$cap_x + $dx}]
        set y [expr {$cap_y + $dy}]
        rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }
}
foreach r {-6 6} {
    mirror_stack metal1 metal5 [expr {$stack_x + 34.4}] [mirror_row $r] 1.8
}


# Controls leave the switches on metal2 drops to metal3 tracks, which run east to metal2
# lines beside the array. rb, rb_b, rev_hold and rev_hold_b leave the hold switches to the
# west and run round the array under it, so that no control crosses a row of the stacks.
set east_x 59.5
set east_pitch 1.2
set channel_y [expr {$nrow - 2.6}]
proc mirror_east {index} { return [expr {$::east_x + $::east_pitch * $index}] }
proc mirror_channel {index} { return [expr {$::channel_y - 0.8 * $index}] }

# Metal2 from a via at (x, y) down to a metal3 track, east to a metal2 line at column
proc mirror_control {x y track column} {
    vline metal2 $x $y [mirror_channel $track] 0.28
    via metal2 metal3 $x [mirror_channel $track]
    hline metal3 $x [mirror_east $column] [mirror_channel $track] 0.4
    via metal2 metal3 [mirror_east $column] [mirror_channel $track]
}

# From a gate strap at (x, y) west on metal3, down to south on metal2, and east on metal3 under
# the array to the line of its column
proc mirror_round {x y west south column} {
    via metal1 metal3 $x $y
    hline metal3 $x $west $y 0.4
    via metal2 metal3 $west $y
    vline metal2 $west $y $south 0.4
    via metal2 metal3 $west $south
    hline metal3 $west [mirror_east $column] $south 0.4
    via metal2 metal3 [mirror_east $column] $south
}

# rb: NMOS gate of the ngb switch, west on metal3, round the array, NMOS gate of the range B switch
set rb_y [expr {$pswitch_y - 1.8}]
set rb_south [expr {$stack_bottom - 2.0}]
hline metal1 [expr {$switch_x + 0.24}] [expr {$switch_x + 2.0}] [expr {$nswitch_y + 0.485}] 0.23
vline metal1 [expr {$switch_x + 2.0}] [expr {$nswitch_y + 0.485}] $rb_y 0.23
mirror_round [expr {$switch_x + 2.0}] $rb_y -33.5 $rb_south 0
vline metal2 [mirror_east 0] $rb_south [mirror_channel 0] 0.4
vline metal1 3.0 [expr {$nrow - 0.8}] [expr {$nrow - 1.5}] 0.23
via metal1 metal2 3.0 [expr {$nrow - 1.5}]
mirror_control 3.0 [expr {$nrow - 1.5}] 0 0

# rb_b: PMOS gate of the ngb switch, gate of the pull-down, round the array, range B switch PMOS
set rb_b_y [expr {$pswitch_y + 0.53}]
set rb_b_west [expr {$pswitch_y + 0.9}]
set rb_b_south [expr {$stack_bottom - 2.8}]
hline metal1 [expr {$switch_x + 0.24}] [expr {$switch_x + 3.0}] $rb_b_y 0.23
vline metal1 [expr {$switch_x + 3.0}] $rb_b_west [expr {$nswitch_y + 0.5}] 0.3
rect metal1 [expr {$switch_x + 2.81}] [expr {$rb_b_y - 0.115}] [expr {$switch_x + 3.19}] $rb_b_west
mirror_round [expr {$switch_x + 3.0}] $rb_b_west -34.5 $rb_b_south 1
vline metal2 [mirror_east 1] $rb_b_south [mirror_channel 1] 0.4
hline metal1 3.0 5.0 [expr {$prow + 1.32}] 0.23
via metal1 metal2 5.0 [expr {$prow + 1.32}]
mirror_control 5.0 [expr {$prow + 1.32}] 1 1


# rev_hold: PMOS gate of the diode switch, west over the ring, round the array
set hold_y [expr {$rb_y - 0.84}]
set hold_south [expr {$stack_bottom - 3.6}]
hline metal1 [expr {$switch_x - 1.7}] [expr {$switch_x - 0.78}] [expr {$pswitch_y - 0.53}] 0.23
vline metal1 [expr {$switch_x - 1.7}] [expr {$pswitch_y - 0.53}] $hold_y 0.23
mirror_round [expr {$switch_x - 1.7}] $hold_y -36.5 $hold_south 10

# rev_hold_b: NMOS gate of the diode switch, down under nin, round the array
set hold_b_y [expr {$nin_y - 0.84}]
set hold_b_south [expr {$stack_bottom - 4.4}]
vline metal1 [expr {$switch_x - 0.24}] [expr {$nswitch_y - 1.0}] $hold_b_y 0.29
mirror_round [expr {$switch_x - 0.24}] $hold_b_y -35.5 $hold_b_south 11

# The other controls, each from its gate contact to its own track and line
mirror_control -13.5 [expr {$nrow - 1.3}] 2 2

hline metal1 -11.76 -10.0 -22.9 0.23
via metal1 metal2 -10.0 -22.9
mirror_control -10.0 -22.9 3 3

hline metal1 -9.5 -6.76 [expr {$prow + 0.9}] 0.23
via metal1 metal2 -9.5 [expr {$prow + 0.9}]
mirror_control -9.5 [expr {$prow + 0.9}] 4 4

hline metal1 -9.0 -7.24 [expr {$prow - 0.9}] 0.23
via metal1 metal2 -9.0 [expr {$prow - 0.9}]
mirror_control -9.0 [expr {$prow - 0.9}] 5 5

hline metal1 -8.5 -6.76 [expr {$nrow + 0.9}] 0.23
via metal1 metal2 -8.5 [expr {$nrow + 0.9}]
mirror_control -8.5 [expr {$nrow + 0.9}] 6 6

rect metal1 -7.385 [expr {$nrow - 1.3}] -7.095 [expr {$nrow - 1.0}]
via metal1 metal2 -7.24 [expr {$nrow - 1.3}]
mirror_control -7.24 [expr {$nrow - 1.3}] 7 7

via metal1 metal2 -3.0 [expr {$nrow - 1.3}]
mirror_control -3.0 [expr {$nrow - 1.3}] 8 8

hline metal1 -3.0 -1.5 [expr {$prow + 1.2}] 0.23
via metal1 metal2 -1.5 [expr {$prow + 1.2}]
mirror_control -1.5 [expr {$prow + 1.2}] 9 9

# Control lines up the east side to the north edge, 0.4 um wide for the pins
set north_y 10.8
for {set column 0} {$column <= 9} {incr column} {
    vline metal2 [mirror_east $column] [mirror_channel $column] $north_y 0.4
}
vline metal2 [mirror_east 10] $hold_south $north_y 0.4
vline metal2 [mirror_east 11] $hold_b_south $north_y 0.4
set east_edge [expr {[mirror_east 11] + 1.0}]
set west_edge -59.25


# Supplies and signals out to the edges
rect metal3 $west_edge 10.0 -57.6 10.5
rect metal2 $west_edge 6.1 -56.125 6.9
via metal1 metal3 -47.2 -15.54
hline metal3 -47.2 -55.2 -15.54 0.4
via metal2 metal3 -55.2 -15.54
hline metal2 -55.2 -56.8 -15.54 0.4
via metal2 metal3 -56.8 -15.54
rect metal3 $west_edge -15.74 -56.8 -15.34
hline metal3 -3.0 $east_edge [dict get $track int] 0.4
hline metal3 -6.3 $east_edge [dict get $track dump] 0.4
rect metal1 [expr {$stack_x + 35.265}] [expr {$vss_y - 0.25}] [expr {$east_edge + 0.2}] [expr {$vss_y + 0.25}]


set edge_pin [expr {$west_edge + 0.2}]
set east_pin $east_edge
pin vdd metal2 $edge_pin 6.5 1
pin vss metal1 $east_pin $vss_y 2
pin d metal3 $edge_pin 10.25 3
pin int metal3 $east_pin [dict get $track int] 4
pin dump metal3 $east_pin [dict get $track dump] 5
pin ib metal3 $edge_pin -15.54 6
set column 0
foreach name {rb rb_b rev_int rev_int_b po_dump_b po_nin_b po_dump po_nin po_int po_int_b \
        rev_hold rev_hold_b} index {7 8 15 16 14 12 13 11 9 10 17 18} {
    pin $name metal2 [mirror_east $column] $north_y $index
    incr column
}
