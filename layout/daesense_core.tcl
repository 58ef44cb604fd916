# daesense front end: one leaf cell for each block, then the macro daesense_core that joins them
# Run from the project root by make layout; writes build/layout only.

# Coordinates here are in um. Magic's internal grid on sky130A is 5 nm; box values reads
# internal units but takes lambda (10 nm) unless a value ends in i.
proc nm {um} {
    return [expr {round($um * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [nm $x1]i [nm $y1]i [nm $x2]i [nm $y2]i
    paint $layer
}

# A generated device is placed by the centre of its bounding box. With a guard ring that is the
# ring's centre; a device without one and with gate contacts on one side only sits off it.
proc device {name generator cx cy args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [expr {[nm $cx] - $width / 2}]i [expr {[nm $cy] - $height / 2}]i
    select clear
}

# Via stack between two metals, centred on a point. A pad under 0.32 um leaves the metals too
# little enclosure of the cut (via.5a, m2.5) unless wider metal surrounds it.
proc vias {from to cx cy {size 0.5}} {
    set order {locali metal1 metal2 metal3 metal4 metal5}
    set contact {viali m2contact m3contact via3 via4}
    set half [expr {$size / 2.0}]
    for {set level [lsearch $order $from]} {$level < [lsearch $order $to]} {incr level} {
        rect [lindex $contact $level] [expr {$cx - $half}] [expr {$cy - $half}] \
            [expr {$cx + $half}] [expr {$cy + $half}]
    }
}

# Wire of a given width along a line between two points, its ends extended by half the width
proc hline {layer x1 x2 y {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Via stack up to metal4 at the minimum cut of each level, with a landing pad on every metal
# wide enough for the cut enclosure rules. A lone metal3 pad is under met3.6's minimum area, so
# a wire must touch it.
proc via {from to x y} {
    set order {locali metal1 metal2 metal3 metal4}
    set cuts {0.17 0.26 0.28 0.32}
    for {set level [lsearch $order $from]} {$level < [lsearch $order $to]} {incr level} {
        set size [lindex $cuts $level]
        vias [lindex $order $level] [lindex $order [expr {$level + 1}]] $x $y $size
        set half [expr {$size / 2.0 + 0.06}]
        foreach layer [lrange $order $level [expr {$level + 1}]] {
            if {$layer ne "locali"} {
                rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            }
        }
    }
}

# Port label on a metal, at a point over its terminal. The label needs a shape of the top
# cell under it, so a small patch is painted there.
proc pin {name layer x y index} {
    dict set ::pins $::drawing $name [list $layer $x $y]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [nm $x]i [nm $y]i [nm $x]i [nm $y]i
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $index
}

proc begin_cell {name} {
    set ::drawing $name
    load $name -silent
    select top cell
    erase
    box values 0 0 0 0
}

# Blocks and output folder can be narrowed while drawing one block:
# DAESENSE_BLOCKS="mirror" DAESENSE_LAYOUT=build/draw_mirror magic ... layout/daesense_core.tcl
set blocks {ota clamp column mirror integrator comparator reference bias drivers}
if {[info exists env(DAESENSE_BLOCKS)]} {
    set blocks $env(DAESENSE_BLOCKS)
}
set output build/layout
if {[info exists env(DAESENSE_LAYOUT)]} {
    set output $env(DAESENSE_LAYOUT)
}

set here [file dirname [file normalize [info script]]]
foreach block $blocks {
    source [file join $here daesense_$block.tcl]
}

# The macro is assembled only when every block has been drawn.
set cells [lmap block $blocks {string cat daesense_ $block}]
if {![info exists env(DAESENSE_BLOCKS)]} {
    source [file join $here daesense_assembly.tcl]
    lappend cells daesense_core
}

file mkdir $output
cd $output
writeall force
foreach cell $cells {
    load $cell
    gds write $cell
}

# The macro's abstract. Every layer is blocked but at the pins. Metal5 is blocked over the
# whole mirror and integrator as well, to keep routing off the held gate and INT: those
# rectangles are added to the abstract's metal5 blockage as text, since Magic writes its own
# obstruction layers into no LEF.
if {"daesense_core" in $cells} {
    load daesense_core
    lef write daesense_core.lef -hide
    set rects ""
    foreach block {daesense_mirror daesense_integrator} {
        append rects [format "        RECT %.3f %.3f %.3f %.3f ;\n" {*}$::bounds($block)]
    }
    set file [open daesense_core.lef]
    set lef [read $file]
    close $file
    set at [string first "      LAYER met5 ;\n" $lef [string first "  OBS\n" $lef]]
    if {$at < 0} {
        error "the abstract has no metal5 blockage to extend"
    }
    set at [expr {$at + [string length "      LAYER met5 ;\n"]}]
    set file [open daesense_core.lef w]
    puts -nonewline $file [string range $lef 0 [expr {$at - 1}]]$rects[string range $lef $at end]
    close $file
}
quit -noprompt
