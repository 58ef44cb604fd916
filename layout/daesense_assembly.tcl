# daesense_core: the front end's blocks placed and joined by straps

begin_cell daesense_core

# Block instance with its own origin at (x, y) of the macro, and its bounds
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [nm $x]i [nm $y]i
    set ::bounds($cell) [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    set ::origin($cell) [list $x $y]
}

# The same, with the lower left corner of its bounds at (x, y)
proc place_edge {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    lassign [box values] left bottom
    delete
    select clear
    place $cell [expr {$x - $left / 200.0}] [expr {$y - $bottom / 200.0}]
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
        if {abs($y1 - $y2) < 1e-6} {
            hline $layer $x1 $x2 $y1 $width
        } elseif {abs($x1 - $x2) < 1e-6} {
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

# Label of an inner net that a bench probes, on a strap of the top cell
proc inner_label {name layer x y} {
    box values [nm $x]i [nm $y]i [nm $x]i [nm $y]i
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# Placement, in um of the macro, whose south edge is y = 0. The analog row sits on a vss trunk
# at y = 28, the bias and comparator below it, the vdd trunk, the control channel and the
# drivers above it. The switch controls arrive at the north edge.
set south 0.0
set row_y 30.0
place daesense_column 5.0 66.5
place daesense_clamp 20.0 70.185
place daesense_reference 37.5 70.0
place daesense_ota 41.0 32.0
place_edge daesense_mirror 88.0 $row_y
set mirror_east [lindex $::bounds(daesense_mirror) 2]
set mirror_top [lindex $::bounds(daesense_mirror) 3]
place_edge daesense_integrator [expr {$mirror_east + 10.5}] $row_y
set integrator_west [lindex $::bounds(daesense_integrator) 0]
set integrator_east [lindex $::bounds(daesense_integrator) 2]
place_edge daesense_comparator [expr {$integrator_west + 7.0}] 3.0
place daesense_bias 100.0 3.0

set vss_y 28.0
set vdd_y [expr {$mirror_top + 1.75}]
set channel_bottom [expr {$vdd_y + 1.6}]
set track_pitch 0.7
set drivers_x 110.0

# Corridors: three columns in the gap east of the mirror (the dump, VP and INT), and the east
# side, where the lines to the comparator and to int_low come down from the channel in the
# order in which they turn west, so that none crosses another.
set dump_riser [expr {$mirror_east + 1.3}]
set vp_riser [expr {$mirror_east + 2.8}]
set int_x [expr {$mirror_east + 5.3}]
set east_int_low [expr {$integrator_east + 6.0}]
set east_pd_b [expr {$east_int_low + 1.2}]
set east_vdd [expr {$east_pd_b + 1.2}]
set east_cmp [expr {$east_vdd + 1.2}]
set east_pd [expr {$east_cmp + 1.2}]
set macro_east [expr {$east_pd + 1.0}]

# bitline pins at the south edge
foreach index {0 1 2 3} {
    foreach kind {blf bls} {
        set x [ax daesense_column $kind$index]
        strap metal2 0.3 $x [ay daesense_column $kind$index] $x [expr {$south + 0.15}]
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
inner_label s metal2 $s_track [expr {$ny + 5.0}]

# x: column force bus to the clamp source, one wide metal3 strap onto the clamp's own bus
set x_column [expr {[lindex $::origin(daesense_column) 1] + 2.98}]
strap metal3 0.5 17.0 $x_column 24.5 $x_column

# VREAD from its south pin to the amplifier's other input
lassign [at daesense_ota inp] px py
set vread_track 19.6
strap metal2 0.2 $vread_track [expr {$south + 0.15}] $vread_track $py $px $py
macro_pin vread metal2 $vread_track [expr {$south + 0.25}]

# g: amplifier output on metal4 round the reference to the clamp gate
lassign [at daesense_ota out] ox oy
lassign [at daesense_clamp g] gx gy
set g_top 76.8
set g_drop 25.5
strap metal4 0.4 $ox $oy $ox $g_top $g_drop $g_top $g_drop $gy
stack metal2 metal4 $g_drop $gy
inner_label g metal4 $ox [expr {$oy + 10.0}]

# rf: clamp's reference node to the reference's head
lassign [at daesense_clamp rf] fx fy
lassign [at daesense_reference rf] hx hy
set rf_track 35.0
strap metal2 0.3 32.0 $fy $rf_track $fy $rf_track $hy $hx $hy
via metal1 metal2 $hx $hy
inner_label rf metal2 $rf_track [expr {$fy + 2.0}]

# Star point at the west edge: the reference's foot on its own metal4 strap, the cell returns
# and VREAD's ground as the pin vss there, and the supply's vss joined to it by one strap from
# the west vss riser
lassign [at daesense_reference vss] rx ry
stack metal1 metal4 $rx $ry
set star_x 0.8
strap metal4 0.8 $rx $ry $star_x $ry
rect metal4 0.0 [expr {$ry - 1.5}] 1.6 [expr {$ry + 1.5}]
macro_pin vss metal4 0.25 $ry

# d: clamp drain up on metal2 and over on metal4 to the mirror's corner
lassign [at daesense_clamp d] dx dy
lassign [at daesense_mirror d] mx my
set d_turn [expr {$mx - 0.6}]
strap metal2 0.3 $dx $dy $dx $my
stack metal2 metal4 $dx $my
strap metal4 0.4 $dx $my $d_turn $my
via metal3 metal4 $d_turn $my
strap metal3 0.5 $d_turn $my $mx $my

# Supplies on metal3: a vss trunk under the analog row with a riser up the west side to the
# column, the clamp and the drivers, and a vdd trunk over the row. Each block's own pins reach
# them on short straps.
set vss_west 3.0
set supply_top 76.0
strap metal3 1.5 0.75 $vss_y [expr {$integrator_east - 2.0}] $vss_y
macro_pin vss metal3 0.25 $vss_y
strap metal3 1.5 $vss_west $vss_y $vss_west $supply_top
lassign [at daesense_reference vss] rx ry
strap metal3 1.0 $vss_west $ry 1.2 $ry
via metal3 metal4 1.2 $ry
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
set plate_bottom [expr {$row_y + 0.6}]
foreach dx {15.0 65.0 115.0} {
    set x [expr {$integrator_west + $dx}]
    strap metal3 1.0 $x $vss_y $x [expr {$plate_bottom + 0.5}]
}

lassign [at daesense_mirror vss] mx my
set mirror_vss [expr {$mx + 1.0}]
rect metal1 [expr {$mx - 0.2}] [expr {$my - 0.2}] $mirror_vss [expr {$my + 0.2}]
stack metal1 metal3 $mirror_vss $my
strap metal3 0.5 $mirror_vss $my $mirror_vss $vss_y

lassign [at daesense_comparator vss] cx cy
set comparator_vss [expr {$cx - 4.7}]
rect metal1 $comparator_vss [expr {$cy - 0.2}] $cx [expr {$cy + 0.2}]
stack metal1 metal3 $comparator_vss $cy
strap metal3 0.6 $comparator_vss $cy $comparator_vss $vss_y

strap metal3 1.5 5.0 $vdd_y $east_vdd $vdd_y
lassign [at daesense_ota vdd] ox oy
set ota_vdd 34.3
strap metal3 0.4 $ota_vdd $vdd_y $ota_vdd $oy $ox $oy
stack metal1 metal3 $ox $oy
lassign [at daesense_mirror vdd] mx my
set mirror_vdd [expr {$mx - 0.9}]
strap metal2 0.4 $mx $my $mirror_vdd $my $mirror_vdd $vdd_y
stack metal2 metal3 $mirror_vdd $vdd_y

# comparator supply down the east side
lassign [at daesense_comparator vdd] cx cy
strap metal3 1.0 $east_vdd $vdd_y $east_vdd $cy $cx $cy
stack metal1 metal3 $cx $cy

# INT: the mirror's output down the gap east of the mirror, into the top plates at the
# integrator's stub and on to the comparator input. Only static lines cross it.
lassign [at daesense_mirror int] mx my
strap metal3 0.3 $mx $my $int_x $my
via metal3 metal4 $int_x $my
lassign [at daesense_integrator int] ix iy
set plate_x [expr {[lindex $::origin(daesense_integrator) 0] - 66.5}]
lassign [at daesense_comparator inp] cx cy
strap metal4 0.6 $int_x $my $int_x $cy $cx $cy
strap metal4 0.6 $int_x $iy $plate_x $iy
stack metal2 metal4 $cx $cy
inner_label int metal4 $int_x [expr {$iy - 10.0}]

# Bias outputs leave the east edge on metal3 and turn onto their own risers east of the cell:
# the comparator's lines and the dump and VP up the gap, ib_ota and ib_mirror back west above
# the cell. The westbound pair would cross each other's riser, so ib_mirror runs on metal4, as
# do the dump and VP risers, which the comparator's metal2 lines cross.
set bias_east [lindex $::bounds(daesense_bias) 2]
set bias_vss_riser [expr {$bias_east + 1.2}]

# A bias output east on metal3 to a via onto metal2 at via_x; gives the pin's height
proc bias_stub {name via_x} {
    lassign [at daesense_bias $name] bx by
    strap metal3 0.3 $bx $by $via_x $by
    stack metal2 metal3 $via_x $by
    return $by
}

set vt_via [expr {$bias_east + 2.0}]
set by [bias_stub vt $vt_via]
lassign [at daesense_comparator inn] cx cy
set vt_riser [expr {$cx - 0.7}]
strap metal2 0.2 $vt_via $by $vt_riser $by $vt_riser $cy $cx $cy
inner_label vt metal2 $vt_riser [expr {$cy - 2.0}]

set ib_comp_via [expr {$bias_east + 3.0}]
set by [bias_stub ib_comp $ib_comp_via]
lassign [at daesense_comparator ib] cx cy
set ib_comp_riser [expr {$vt_riser - 3.5}]
set ib_comp_top [expr {$cy + 1.9}]
strap metal2 0.2 $ib_comp_via $by $ib_comp_riser $by $ib_comp_riser $ib_comp_top $cx $ib_comp_top $cx $cy
via metal1 metal2 $cx $cy

# The same, on along metal2 and up a metal4 riser to the height top
proc bias_riser {name via_x riser top} {
    set by [bias_stub $name $via_x]
    strap metal2 0.2 $via_x $by $riser $by
    stack metal2 metal4 $riser $by
    strap metal4 0.3 $riser $by $riser $top
}

lassign [at daesense_integrator vp] ix iy
bias_riser vp [expr {$bias_east + 4.0}] $vp_riser $iy
stack metal2 metal4 $vp_riser $iy
strap metal2 0.2 $vp_riser $iy $ix $iy
via metal1 metal2 $ix $iy

lassign [at daesense_mirror dump] mx my
bias_riser dump [expr {$bias_east + 5.0}] $dump_riser $my
via metal3 metal4 $dump_riser $my
strap metal3 0.3 $dump_riser $my $mx $my

set ib_ota_y 20.5
set ib_ota_riser [expr {$bias_east + 6.0}]
lassign [at daesense_bias ib_ota] bx by
strap metal3 0.3 $bx $by $ib_ota_riser $by $ib_ota_riser $ib_ota_y
lassign [at daesense_ota ib] ox oy
set ota_ib_drop [expr {[lindex $::origin(daesense_ota) 0] - 20.9}]
strap metal3 0.3 $ib_ota_riser $ib_ota_y $ota_ib_drop $ib_ota_y
stack metal3 metal4 $ota_ib_drop $ib_ota_y
strap metal4 0.3 $ota_ib_drop $ib_ota_y $ota_ib_drop $oy
stack metal1 metal4 $ota_ib_drop $oy
rect metal1 $ota_ib_drop [expr {$oy - 0.11}] $ox [expr {$oy + 0.11}]

set ib_mirror_y 19.5
set ib_mirror_riser [expr {$bias_east + 7.0}]
set ib_mirror_drop 86.0
lassign [at daesense_bias ib_mirror] bx by
lassign [at daesense_mirror ib] mx my
strap metal3 0.3 $bx $by $ib_mirror_riser $by
via metal3 metal4 $ib_mirror_riser $by
strap metal4 0.3 $ib_mirror_riser $by $ib_mirror_riser $ib_mirror_y $ib_mirror_drop $ib_mirror_y \
    $ib_mirror_drop $my
via metal3 metal4 $ib_mirror_drop $my
strap metal3 0.3 $ib_mirror_drop $my $mx $my

# bias supplies: vss up a riser to the trunk, vdd down the gap west of the mirror on metal2,
# under the vss trunk on metal4
lassign [at daesense_bias vss] bx by
rect metal1 [expr {$bias_east - 0.5}] [expr {$by - 0.3}] [expr {$bias_vss_riser + 0.3}] [expr {$by + 0.3}]
via metal1 metal2 $bias_vss_riser $by
strap metal2 0.4 $bias_vss_riser $by $bias_vss_riser $vss_y
stack metal2 metal3 $bias_vss_riser $vss_y

set bias_vdd_riser 84.5
lassign [at daesense_bias vdd] bx by
stack metal2 metal3 $bias_vdd_riser $vdd_y
strap metal2 0.4 $bias_vdd_riser $vdd_y $bias_vdd_riser [expr {$vss_y + 1.6}]
stack metal2 metal4 $bias_vdd_riser [expr {$vss_y + 1.6}]
strap metal4 0.4 $bias_vdd_riser [expr {$vss_y + 1.6}] $bias_vdd_riser $by $bx $by
stack metal1 metal4 $bx $by

# IBIAS from its south pin
lassign [at daesense_bias ibias] bx by
set ibias_x [expr {$bx - 3.2}]
strap metal3 0.3 $bx $by $ibias_x $by
stack metal2 metal3 $ibias_x $by
strap metal2 0.3 $ibias_x $by $ibias_x [expr {$south + 0.15}]
macro_pin ibias metal2 $ibias_x [expr {$south + 0.25}]

# Drivers above the channel, their inputs straight up to the north edge
set drivers_y [expr {$channel_bottom + 27 * $track_pitch + 1.0}]
place daesense_drivers $drivers_x $drivers_y
set north [expr {[lindex $::bounds(daesense_drivers) 3] + 1.0}]
foreach name {pd_in rb_in po_int_in po_nin_in po_dump_in rev_int_in rev_hold_in pre_in gate_low_in
              sel_ref_in sel_cell3_in sel_cell2_in sel_cell1_in sel_cell0_in} {
    lassign [at daesense_drivers $name] x y
    strap metal2 0.4 $x $y $x [expr {$north - 0.2}]
    macro_pin [expr {$name eq "pd_in" ? "pd" : $name}] metal2 $x [expr {$north - 0.25}]
}

# vdd pin at the north edge
set vdd_pin 105.0
stack metal2 metal3 $vdd_pin $vdd_y
strap metal2 0.6 $vdd_pin $vdd_y $vdd_pin [expr {$north - 0.3}]
macro_pin vdd metal2 $vdd_pin [expr {$north - 0.3}]

# drivers' supplies: vdd from the trunk, vss from the west riser
lassign [at daesense_drivers vdd] x y
set drivers_vdd [expr {$drivers_x - 1.0}]
stack metal2 metal3 $drivers_vdd $vdd_y
strap metal2 0.4 $drivers_vdd $vdd_y $drivers_vdd $y
via metal1 metal2 $drivers_vdd $y
rect metal1 $drivers_vdd [expr {$y - 0.25}] $x [expr {$y + 0.25}]
lassign [at daesense_drivers vss] x y
set drivers_vss [expr {$drivers_x - 2.0}]
strap metal3 1.0 $vss_west $supply_top $vss_west $y $drivers_vss $y
stack metal1 metal3 $drivers_vss $y
rect metal1 $drivers_vss [expr {$y - 0.25}] $x [expr {$y + 0.25}]

# Control channel: each driver output drops on metal2 to a metal3 track of its own and runs
# to over its pin, where it drops again. No destination lies under the drivers, so no two
# metal2 drops meet.
proc track {index} { return [expr {$::channel_bottom + 0.5 + $index * $::track_pitch}] }
set index 0
proc control {name args} {
    global index drivers_x
    lassign [at daesense_drivers $name] x y
    set y_track [track $index]
    strap metal2 0.4 $x $y $x $y_track
    via metal2 metal3 $x $y_track
    set xs [list $x]
    foreach {tx ty layer} $args {
        lappend xs $tx
        via metal2 metal3 $tx $y_track
        strap metal2 0.3 $tx $y_track $tx $ty
        if {$layer eq "metal1"} {
            via metal1 metal2 $tx $ty
        }
    }
    strap metal3 0.3 [tcl::mathfunc::min {*}$xs] $y_track [tcl::mathfunc::max {*}$xs] $y_track
    incr index
}
foreach index_cell {0 1 2 3} {
    lassign [at daesense_column sel_cell$index_cell] x y
    control sel_cell$index_cell $x $y metal2
    lassign [at daesense_column bl_low$index_cell] x y
    control bl_low$index_cell $x $y metal1
}
foreach name {sel_ref gate_low x_low} layer {metal2 metal1 metal1} {
    lassign [at daesense_clamp $name] x y
    control $name $x $y $layer
}

# mirror: each driver output and the mirror pin that it drives
foreach {driver name} {rb rb rb_b rb_b po_int po_int po_int_b po_int_b po_nin po_nin po_nin_b po_nin_b
                       po_dump po_dump po_dump_b po_dump_b rev_int rev_int rev_int_b rev_int_b
                       rev_hold rev_hold rev_hold_b rev_hold_b} {
    lassign [at daesense_mirror $name] x y
    control $driver $x $y metal2
}
lassign [at daesense_integrator pre] x y
control pre $x $y metal1

# pd and pd_b to the bias, down the gap west of the mirror, and to the comparator, down the
# east side
set bias_pd 85.3
set bias_pd_b 86.1
lassign [at daesense_comparator pd_b] px py
foreach name {pd pd_b} riser [list $bias_pd $bias_pd_b] east [list $east_pd $east_pd_b] \
        bottom [list [expr {$south + 2.0}] [expr {[lindex $::bounds(daesense_comparator) 3] + 0.5}]] {
    lassign [at daesense_bias $name] bx by
    control $name $riser $by none $east $bottom none
    stack metal2 metal3 $riser $by
    strap metal3 0.3 $riser $by $bx $by
}
lassign [at daesense_comparator pd] cx cy
strap metal2 0.3 $east_pd [expr {$south + 2.0}] $cx [expr {$south + 2.0}] $cx $cy
# pd_b runs just above the comparator, under the vss trunk, which keeps it from the integrator's
# plates (on metal4 there it took 2.3 fF from INT). It turns to metal3 east of the comparator's
# bias drop, which it then crosses.
set pd_b_y [expr {[lindex $::bounds(daesense_comparator) 3] + 0.5}]
set pd_b_turn [expr {[ax daesense_comparator ib] + 1.3}]
strap metal2 0.3 $east_pd_b $pd_b_y $pd_b_turn $pd_b_y
via metal2 metal3 $pd_b_turn $pd_b_y
strap metal3 0.3 $pd_b_turn $pd_b_y $px $pd_b_y $px $py

# int_low from the south, so that it never crosses INT
lassign [at daesense_integrator int_low] ix iy
set int_low_y [expr {$vss_y + 1.3}]
control int_low $east_int_low $int_low_y none
strap metal2 0.3 $east_int_low $int_low_y $ix $int_low_y $ix $iy
via metal1 metal2 $ix $iy

# CMP up the east side to the north edge
lassign [at daesense_comparator out] cx cy
strap metal2 0.3 $cx $cy $east_cmp $cy $east_cmp [expr {$north - 0.15}]
macro_pin cmp metal2 $east_cmp [expr {$north - 0.25}]

# nets that benches probe, labelled in the top cell
foreach index_cell {0 1 2 3} {
    lassign [at daesense_column sel_cell$index_cell] x y
    inner_label sel_cell$index_cell metal2 $x [expr {$y + 1.0}]
}
lassign [at daesense_mirror po_int] x y
inner_label po_int metal2 $x [expr {$y + 1.0}]
lassign [at daesense_mirror rev_int] x y
inner_label rev_int metal2 $x [expr {$y + 1.0}]

# Boundary for the abstract
property FIXED_BBOX "0 0 [expr {[nm $macro_east] / 2}] [expr {[nm $north] / 2}]"

# development ports for nets not yet routed
proc dev_pin {net cell name} {
    lassign [dict get $::pins $cell $name] layer
    lassign [at $cell $name] x y
    macro_pin $net $layer $x $y
}
