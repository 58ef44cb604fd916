# daesense_core: the front end's blocks placed and joined by straps

begin_cell daesense_core

# Block instance with its own origin at (x, y) of the macro
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [nm $x]i [nm $y]i
    select clear
    set ::origin($cell) [list $x $y]
}

# A block pin's position in the macro
proc at {cell name} {
    lassign [dict get $::pins $cell $name] layer x y
    lassign $::origin($cell) ox oy
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}
proc ax {cell name} { return [lindex [at $cell $name] 0] }
proc ay {cell name} { return [lindex [at $cell $name] 1] }

# Via stack whose metal3 pad alone would be under met3.6's minimum area
proc stack {from to x y} {
    via $from $to $x $y
    set order {locali metal1 metal2 metal3 metal4}
    if {[lsearch $order $from] < 3 && [lsearch $order $to] > 3} {
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# Rectilinear strap through a list of points, each leg on one layer
proc strap {layer width args} {
    set points $args
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        if {$y1 == $y2} {
            hline $layer $x1 $x2 $y1 $width
        } elseif {$x1 == $x2} {
            vline $layer $x1 $y1 $y2 $width
        } else {
            error "strap leg ($x1 $y1) to ($x2 $y2) is not straight"
        }
    }
}

# Macro pin on a patch of its own at a point of a strap. A second pin of one net (vss at the
# star point) is made equivalent to the first.
set macro_index 0
proc macro_pin {name layer x y} {
    global macro_index
    rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    box values [nm $x]i [nm $y]i [nm $x]i [nm $y]i
    label $name FreeSans 0.5um 0 0 0 c $layer
    if {[info exists ::macro_port($name)]} {
        port make $::macro_port($name)
    } else {
        incr macro_index
        port make $macro_index
        set ::macro_port($name) $macro_index
    }
}

# Placement, in um of the macro; the south edge is y = 0
set south 0.0
place daesense_column 5.0 66.5
place daesense_clamp 20.0 70.185
place daesense_reference 37.5 70.0
place daesense_ota 41.0 32.0
place daesense_integrator 286.48 75.9
place daesense_comparator 253.2 2.0
place daesense_bias 100.0 3.0

# bitline pins at the south edge
foreach index {0 1 2 3} {
    foreach kind {blf bls} {
        set x [ax daesense_column $kind$index]
        strap metal2 0.3 $x [ay daesense_column $kind$index] $x $south
        macro_pin $kind$index metal2 $x [expr {$south + 0.25}]
    }
}

# s: column sense bus to the clamp's reference sense switch and on to the amplifier input
lassign [at daesense_clamp s] sx sy
strap metal3 0.4 17.0 $sy $sx $sy
set s_track 19.0
via metal2 metal3 $s_track $sy
lassign [at daesense_ota inn] nx ny
strap metal2 0.2 $s_track $sy $s_track $ny $nx $ny

# x: column force bus to the clamp source, one wide metal3 strap onto the clamp's own bus
set x_column [expr {[lindex $::origin(daesense_column) 1] + 2.98}]
strap metal3 0.5 17.0 $x_column 24.5 $x_column

# VREAD from its south pin to the amplifier's other input
lassign [at daesense_ota inp] px py
set vread_track 19.6
strap metal2 0.2 $vread_track $south $vread_track $py $px $py
macro_pin vread metal2 $vread_track [expr {$south + 0.25}]

# g: amplifier output on metal4 round the reference to the clamp gate
lassign [at daesense_ota out] ox oy
lassign [at daesense_clamp g] gx gy
set g_top 76.8
set g_drop 25.5
strap metal4 0.4 $ox $oy $ox $g_top $g_drop $g_top $g_drop $gy
stack metal2 metal4 $g_drop $gy

# rf: clamp's reference node to the reference's head
lassign [at daesense_clamp rf] fx fy
lassign [at daesense_reference rf] hx hy
set rf_track 35.0
strap metal2 0.3 32.0 $fy $rf_track $fy $rf_track $hy $hx $hy
via metal1 metal2 $hx $hy

# Star point: the reference's foot on its own metal4 strap to a pad at the south edge, where
# the cell returns and VREAD's ground join vss
lassign [at daesense_reference vss] rx ry
stack metal1 metal4 $rx $ry
set star_x $rx
strap metal4 0.8 $rx $ry $rx $south
rect metal4 [expr {$star_x - 1.5}] $south [expr {$star_x + 1.5}] [expr {$south + 3.0}]
macro_pin vss metal4 $star_x [expr {$south + 1.0}]

# INT: the mirror's output down the gap west of the integrator, into the top plates at the
# integrator's stub and on to the comparator input. Only static lines cross it.
set int_x 210.0
lassign [at daesense_integrator int] ix iy
set plate_x [expr {[lindex $::origin(daesense_integrator) 0] - 66.5}]
lassign [at daesense_comparator inp] cx cy
strap metal4 0.6 $plate_x $iy $int_x $iy $int_x $cy $cx $cy
stack metal2 metal4 $cx $cy

# Supplies on metal3: a vss trunk under the main row with a strap up the west side to the
# column and clamp, and a vdd trunk under the control channel. Each block's own pins reach
# them on short straps.
set vss_y 28.0
set vss_west 3.0
set vss_east 352.0
set vdd_y 124.5
set vdd_east 356.0
set supply_top 76.0
strap metal3 1.5 0.0 $vss_y $vss_east $vss_y
macro_pin vss metal3 0.25 $vss_y
strap metal3 1.5 $vss_west $vss_y $vss_west $supply_top
set column_vss [ax daesense_column vss]
strap metal3 0.8 $vss_west $supply_top $column_vss $supply_top
strap metal2 0.3 $column_vss [ay daesense_column vss] $column_vss $supply_top
stack metal2 metal3 $column_vss $supply_top
lassign [at daesense_clamp vss] cx cy
set clamp_vss [expr {$cx - 0.9}]
rect metal1 $clamp_vss [expr {$cy - 0.115}] $cx [expr {$cy + 0.115}]
via metal1 metal2 $clamp_vss $cy
strap metal2 0.3 $clamp_vss $cy $clamp_vss $supply_top
strap metal3 0.8 $column_vss $supply_top $clamp_vss $supply_top
stack metal2 metal3 $clamp_vss $supply_top

lassign [at daesense_ota vss] ox oy
via metal1 metal3 $ox $oy
strap metal3 0.5 $ox $oy $ox $vss_y

# The integrator's bottom plates are vss, so the trunk simply runs into them.
set plate_bottom [expr {[lindex $::origin(daesense_integrator) 1] - 45.3}]
foreach x {240.0 290.0 330.0} {
    strap metal3 1.0 $x $vss_y $x [expr {$plate_bottom + 0.5}]
}

# star point: one strap from the trunk to the pad
set star_feed [expr {$star_x + 2.5}]
strap metal3 1.0 $star_feed $vss_y $star_feed [expr {$south + 1.5}] $star_x [expr {$south + 1.5}]
vias metal3 metal4 $star_x [expr {$south + 1.5}] 0.6

# vdd
strap metal3 1.5 0.0 $vdd_y $vdd_east $vdd_y
macro_pin vdd metal3 0.25 $vdd_y
lassign [at daesense_ota vdd] ox oy
set ota_vdd 34.3
strap metal3 0.4 $ota_vdd $vdd_y $ota_vdd $oy $ox $oy
stack metal1 metal3 $ox $oy

# comparator supply down the east side
lassign [at daesense_comparator vdd] cx cy
strap metal3 1.0 $vdd_east $vdd_y $vdd_east $cy $cx $cy
stack metal1 metal3 $cx $cy
lassign [at daesense_comparator vss] cx cy
set comparator_vss [expr {$cx - 4.7}]
rect metal1 $comparator_vss [expr {$cy - 0.2}] $cx [expr {$cy + 0.2}]
stack metal1 metal3 $comparator_vss $cy
strap metal3 0.6 $comparator_vss $cy $comparator_vss $vss_y

# Bias outputs leave the east edge on metal3 and turn onto their own risers east of the cell:
# the comparator's lines and the dump and VP up the gap west of INT, ib_ota and ib_mirror back
# west above the cell. The two westbound lines cross each other's riser, so ib_mirror runs on
# metal4.
set bias_east [expr {[ax daesense_bias vt] + 0.2}]
set bias_vss_riser [expr {$bias_east + 1.2}]
lassign [at daesense_bias vt] bx by
strap metal3 0.3 $bx $by 194.0 $by
stack metal2 metal3 194.0 $by
lassign [at daesense_comparator inn] cx cy
set vt_riser [expr {$cx - 0.7}]
strap metal2 0.2 194.0 $by $vt_riser $by $vt_riser $cy $cx $cy

lassign [at daesense_bias ib_comp] bx by
strap metal3 0.3 $bx $by 195.0 $by
stack metal2 metal3 195.0 $by
lassign [at daesense_comparator ib] cx cy
set ib_comp_riser [expr {$vt_riser - 3.5}]
set ib_comp_top [expr {$cy + 1.9}]
strap metal2 0.2 195.0 $by $ib_comp_riser $by $ib_comp_riser $ib_comp_top $cx $ib_comp_top $cx $cy
via metal1 metal2 $cx $cy

set vp_riser 207.5
lassign [at daesense_bias vp] bx by
strap metal3 0.3 $bx $by 196.0 $by
stack metal2 metal3 196.0 $by
lassign [at daesense_integrator vp] ix iy
strap metal2 0.2 196.0 $by $vp_riser $by $vp_riser $iy $ix $iy
via metal1 metal2 $ix $iy

set ib_ota_y 20.5
set ib_ota_riser 198.0
lassign [at daesense_bias ib_ota] bx by
strap metal3 0.3 $bx $by $ib_ota_riser $by $ib_ota_riser $ib_ota_y
lassign [at daesense_ota ib] ox oy
set ota_ib_drop [expr {[lindex $::origin(daesense_ota) 0] - 20.9}]
strap metal3 0.3 $ib_ota_riser $ib_ota_y $ota_ib_drop $ib_ota_y
stack metal3 metal4 $ota_ib_drop $ib_ota_y
strap metal4 0.3 $ota_ib_drop $ib_ota_y $ota_ib_drop $oy
stack metal1 metal4 $ota_ib_drop $oy
rect metal1 $ota_ib_drop [expr {$oy - 0.11}] $ox [expr {$oy + 0.11}]

# bias supplies: vss up a riser to the trunk, vdd from the gap west of the mirror
lassign [at daesense_bias vss] bx by
set bias_vss_y $by
rect metal1 [expr {$bias_east - 0.5}] [expr {$by - 0.3}] [expr {$bias_vss_riser + 0.3}] [expr {$by + 0.3}]
via metal1 metal2 $bias_vss_riser $by
strap metal2 0.4 $bias_vss_riser $by $bias_vss_riser $vss_y
stack metal2 metal3 $bias_vss_riser $vss_y

# IBIAS from its south pin
lassign [at daesense_bias ibias] bx by
set ibias_x [expr {$bx - 3.2}]
strap metal3 0.3 $bx $by $ibias_x $by
stack metal2 metal3 $ibias_x $by
strap metal2 0.3 $ibias_x $by $ibias_x $south
macro_pin ibias metal2 $ibias_x [expr {$south + 0.25}]

# development ports for nets not yet routed
proc dev_pin {net cell name} {
    lassign [dict get $::pins $cell $name] layer
    lassign [at $cell $name] x y
    macro_pin $net $layer $x $y
}
dev_pin d daesense_clamp d
dev_pin sel_ref daesense_clamp sel_ref
dev_pin gate_low daesense_clamp gate_low
dev_pin x_low daesense_clamp x_low
foreach index {0 1 2 3} {
    dev_pin sel_cell$index daesense_column sel_cell$index
    dev_pin bl_low$index daesense_column bl_low$index
}
dev_pin int daesense_integrator int
dev_pin pre daesense_integrator pre
dev_pin int_low daesense_integrator int_low
foreach {net name} {cmp out pd pd pd_b pd_b} {
    dev_pin $net daesense_comparator $name
}
foreach name {ib_mirror dump pd pd_b vdd} {
    dev_pin $name daesense_bias $name
}
