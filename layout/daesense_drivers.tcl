# daesense_drivers: power-down and switch-control gates in one strip of gate columns

begin_cell daesense_drivers

# Gate lists as in scripts/gen_drivers.py, which types out the schematic. A change to one must
# be made in the other.
set selects {sel_cell0 sel_cell1 sel_cell2 sel_cell3}
set forced_low [concat $selects {sel_ref po_int po_dump rev_int rev_hold pre rb}]
set forced_high {gate_low po_nin}
set derived {{bl_low0 sel_cell0_b} {bl_low1 sel_cell1_b} {bl_low2 sel_cell2_b} {bl_low3 sel_cell3_b}
    {x_low pd} {int_low pd}}

# gates by output net: kind and inputs
set gates [dict create pd_b {inv pd_in} pd {inv pd_b}]
foreach name $forced_low {
    dict set gates ${name}_b [list nand ${name}_in pd_b]
    dict set gates $name [list inv ${name}_b]
}
foreach name $forced_high {
    dict set gates ${name}_b [list nor ${name}_in pd]
    dict set gates $name [list inv ${name}_b]
}
foreach pair $derived {
    lassign $pair name source
    dict set gates ${name}_b [list inv $source]
    dict set gates $name [list inv ${name}_b]
}

# port order of the subcircuit
set inputs {}
set outputs {}
foreach name [concat $forced_low $forced_high] {
    lappend inputs ${name}_in
}
foreach name [concat $forced_low $forced_high [lmap pair $derived {lindex $pair 0}] pd] {
    lappend outputs $name ${name}_b
}

# South pins from west to east. The macro's routing channel fixes the order of the outputs
# that it uses. The others follow, and each gate stands over its own pin.
set used {sel_cell0 bl_low0 sel_cell1 bl_low1 sel_cell2 bl_low2 sel_cell3 bl_low3 sel_ref
    gate_low x_low pd pd_b rb rb_b po_int po_int_b po_nin po_nin_b po_dump po_dump_b
    rev_int rev_int_b rev_hold rev_hold_b pre int_low}
set unused {int_low_b pre_b x_low_b gate_low_b sel_ref_b sel_cell3_b bl_low3_b sel_cell2_b
    bl_low2_b sel_cell1_b bl_low1_b sel_cell0_b bl_low0_b}
set order [concat $used $unused]
if {[lsort $order] ne [lsort [dict keys $gates]] || [lsort $order] ne [lsort $outputs]} {
    error "daesense_drivers: pin order and gate lists disagree"
}

# Rows, from the south edge: output pins, vss rail on its tap, NMOS row, four metal1 tracks,
# PMOS row, vdd rail on its tap, input pins. The device origins are the generators' own.
set pitch 1.35
set west 0.9
set height 7.2
set rail_vss 0.9
set nmos_y 1.85
set pmos_y 5.3
set rail_vdd 6.47
set contact 0.395
set nmos_mid [expr {$nmos_y - 0.155}]
set pmos_mid [expr {$pmos_y + 0.18}]
set input_y [expr {$pmos_y - 0.59}]
set tracks {local 2.65 link 3.15 pd 3.65 pd_b 4.15}
set metal3_tracks {}
for {set index 0} {$index < 11} {incr index} {
    lappend metal3_tracks [expr {0.35 + 0.66 * $index}]
}

# One generated NMOS and one PMOS, placed again for every device
proc drivers_definition {generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator probe {*}$args
    select cell probe
    set definition [instance list celldef]
    delete
    select clear
    return $definition
}

proc drivers_place {definition name x y} {
    box values 0 0 0 0
    getcell $definition child 0 0 parent [nm $x]i [nm $y]i
    identify $name
    select clear
}

set nmos [drivers_definition sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 1 botc 0]
set pmos [drivers_definition sky130_fd_pr__pfet_01v8 w 0.84 l 0.5 nf 1 guard 0 topc 0 botc 1]

# Columns: centre, gate net, PMOS and NMOS terminal nets left and right, device names.
# A NAND or NOR takes two columns and joins its inner terminals with a metal1 bridge.
set columns {}
set drop {}
set index 0
foreach net $order {
    lassign [dict get $gates $net] kind a b
    set centre [expr {$west + $pitch * $index}]
    set stem [regsub {_b$} $net {}]
    if {$kind eq "inv"} {
        set device [expr {$net in {pd pd_b} ? ($net eq "pd" ? "pd" : "pdb") : $net}]
        lappend columns [list $centre $a vdd $net vss $net Mp_$device Mn_$device]
        dict set drop $net [expr {$centre + $contact}]
        incr index
    } elseif {$kind eq "nand"} {
        lappend columns [list $centre $a vdd $net $net ${stem}_n Mpa_$stem Mna_$stem]
        lappend columns [list [expr {$centre + $pitch}] $b $net vdd ${stem}_n vss Mpb_$stem Mnb_$stem]
        dict set drop $net [expr {$centre + $contact}]
        incr index 2
    } else {
        lappend columns [list $centre $a vdd ${stem}_p vss $net Mpa_$stem Mna_$stem]
        lappend columns [list [expr {$centre + $pitch}] $b ${stem}_p $net $net vss Mpb_$stem Mnb_$stem]
        dict set drop $net [expr {$centre + $pitch + $contact}]
        incr index 2
    }
}
set east [expr {$west + $pitch * ($index - 1) + 0.9}]

# devices, source stubs to the rails, and the li link from the NMOS gate to the PMOS gate
foreach column $columns {
    lassign $column centre gate pleft pright nleft nright pname nname
    drivers_place $pmos $pname $centre $pmos_y
    drivers_place $nmos $nname $centre $nmos_y
    foreach {net side} [list $pleft -1 $pright 1] {
        if {$net eq "vdd"} {
            set x [expr {$centre + $side * $contact}]
            rect metal1 [expr {$x - 0.115}] [expr {$pmos_y + 0.5}] [expr {$x + 0.115}] [expr {$rail_vdd - 0.1}]
        }
    }
    foreach {net side} [list $nleft -1 $nright 1] {
        if {$net eq "vss"} {
            set x [expr {$centre + $side * $contact}]
            rect metal1 [expr {$x - 0.115}] [expr {$rail_vss + 0.1}] [expr {$x + 0.115}] [expr {$nmos_y - 0.3}]
        }
    }
    rect locali [expr {$centre - 0.085}] [expr {$nmos_y + 0.25}] [expr {$centre + 0.085}] [expr {$pmos_y - 0.5}]
}

# bridges between the two columns of a NAND or NOR
for {set index 0} {$index < [llength $columns] - 1} {incr index} {
    lassign [lindex $columns $index] centre gate pleft pright nleft nright
    lassign [lindex $columns [expr {$index + 1}]] next_centre next_gate next_pleft next_pright next_nleft
    if {$pright eq $next_pleft && $pright ni {vdd vss}} {
        hline metal1 [expr {$centre + $contact}] [expr {$next_centre - $contact}] $pmos_mid 0.23
    }
    if {$nright eq $next_nleft && $nright ni {vdd vss}} {
        hline metal1 [expr {$centre + $contact}] [expr {$next_centre - $contact}] $nmos_mid 0.23
    }
}

# Output drops on metal2: every terminal of the output gets a via, and an NMOS terminal off
# the drop's line joins it along the row on metal2.
set jogged {}
foreach column $columns {
    lassign $column centre gate pleft pright nleft nright
    foreach {net side y} [list $pleft -1 $pmos_mid $pright 1 $pmos_mid $nleft -1 $nmos_mid $nright 1 $nmos_mid] {
        if {![dict exists $drop $net]} {
            continue
        }
        set x [expr {$centre + $side * $contact}]
        set line [dict get $drop $net]
        if {abs($x - $line) < 0.01} {
            via metal1 metal2 $x $y
        } elseif {$y == $nmos_mid && $net ni $jogged} {
            via metal1 metal2 $x $y
            hline metal2 $x $line $y 0.2
            lappend jogged $net
        }
    }
}

# Gate inputs. An input from the north edge or from a metal3 track comes down on metal2 beside
# the gate and lands on the PMOS gate contact. pd and pd_b are buses. The other links take the
# first free metal1 track, shortest first, and what is left goes to metal3.
proc drivers_free {used lo hi gap} {
    foreach span $used {
        lassign $span from to
        if {$lo < $to + $gap && $hi > $from - $gap} {
            return 0
        }
    }
    return 1
}

set occupied [dict create local {} link {} pd {} pd_b {}]
set metal3_used [lrepeat [llength $metal3_tracks] {}]
set north {}
set links {}
foreach column $columns {
    lassign $column centre gate
    set beside [expr {$centre - $contact}]
    if {[string match *_in $gate]} {
        vline metal2 $beside $input_y [expr {$height - 0.2}] 0.4
        via metal1 metal2 $beside $input_y
        lappend north [list $gate $beside]
    } elseif {$gate in {pd pd_b}} {
        via locali metal1 $centre [dict get $tracks $gate]
        dict lappend occupied $gate [list $centre $centre]
    } else {
        set line [dict get $drop $gate]
        lappend links [list [expr {abs($line - $centre)}] $gate $centre $line]
    }
}

set reach [dict create]
foreach link [lsort -real -index 0 $links] {
    lassign $link length gate centre line
    set beside [expr {$centre - $contact}]
    set lo [expr {min($centre, $line)}]
    set hi [expr {max($centre, $line)}]
    set placed 0
    foreach track {local link} {
        if {[drivers_free [dict get $occupied $track] $lo $hi 0.6]} {
            set y [dict get $tracks $track]
            dict lappend occupied $track [list $lo $hi]
            hline metal1 $centre $line $y 0.23
            via locali metal1 $centre $y
            via metal1 metal2 $line $y
            set placed 1
            break
        }
    }
    if {$placed} {
        continue
    }
    set lo [expr {min($beside, $line)}]
    for {set track 0} {$track < [llength $metal3_tracks]} {incr track} {
        if {[drivers_free [lindex $metal3_used $track] $lo $hi 0.8]} {
            break
        }
    }
    if {$track == [llength $metal3_tracks]} {
        error "daesense_drivers: no metal3 track is free for $gate"
    }
    set y [lindex $metal3_tracks $track]
    lset metal3_used $track [concat [lindex $metal3_used $track] [list [list $lo $hi]]]
    hline metal3 $beside $line $y 0.3
    via metal2 metal3 $beside $y
    via metal2 metal3 $line $y
    vline metal2 $beside $y $input_y 0.4
    via metal1 metal2 $beside $input_y
    dict lappend reach $gate $y
}

# bus tracks, fed from the drops of the power-down inverters
foreach net {pd pd_b} {
    set line [dict get $drop $net]
    set spans [concat [dict get $occupied $net] [list [list $line $line]]]
    set lo [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
    set hi [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
    hline metal1 $lo $hi [dict get $tracks $net] 0.23
    via metal1 metal2 $line [dict get $tracks $net]
}

# drops down to the south edge, and up to the highest metal3 track that they feed
set south {}
foreach net $order {
    set line [dict get $drop $net]
    set upper $pmos_mid
    if {[dict exists $reach $net]} {
        set upper [tcl::mathfunc::max $upper {*}[dict get $reach $net]]
    }
    vline metal2 $line 0.2 $upper 0.4
    lappend south [list $net $line]
}

# rails on their taps
rect nwell 0 [expr {$pmos_y - 0.8}] $east [expr {$rail_vdd + 0.38}]
rect psubdiff 0.25 [expr {$rail_vss - 0.17}] [expr {$east - 0.25}] [expr {$rail_vss + 0.17}]
rect nsubdiff 0.25 [expr {$rail_vdd - 0.17}] [expr {$east - 0.25}] [expr {$rail_vdd + 0.17}]
foreach y [list $rail_vss $rail_vdd] contact_layer {psubdiffcont nsubdiffcont} {
    rect locali 0.3 [expr {$y - 0.15}] [expr {$east - 0.3}] [expr {$y + 0.15}]
    for {set x 0.55} {$x < $east - 0.5} {set x [expr {$x + 0.5}]} {
        rect $contact_layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    rect metal1 0 [expr {$y - 0.25}] $east [expr {$y + 0.25}]
}

# pins
set ports [concat vdd vss pd_in $inputs $outputs]
pin vdd metal1 0.25 $rail_vdd [expr {[lsearch $ports vdd] + 1}]
pin vss metal1 0.25 $rail_vss [expr {[lsearch $ports vss] + 1}]
foreach entry $north {
    lassign $entry net x
    pin $net metal2 $x [expr {$height - 0.2}] [expr {[lsearch $ports $net] + 1}]
}
foreach entry $south {
    lassign $entry net x
    pin $net metal2 $x 0.2 [expr {[lsearch $ports $net] + 1}]
}
