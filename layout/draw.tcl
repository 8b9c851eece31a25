# BLOCK
# Opens an empty top cell for the block; make sets GDS_OUT.
proc start_block {name} {
    global block output
    drc off
    snap internal
    cellname create $name
    load $name
    select top cell
    set block $name
    set output $::env(GDS_OUT)
}

# Prints the block's size as "BLOCK: W x H um" and writes its GDS
proc write_block {} {
    global block output
    select top cell
    set bbox [box values]
    puts [format "%s: %.2f x %.2f um" $block [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
        [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
    gds write $output
}

# SHAPES (um)
proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A wire of width 0.2 um between two points on one axis, with 0.15 um past each end for the via endcaps
proc wire {layer x1 y1 x2 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    set extra 0.15
    if {$x1 == $x2} {
        set low [expr {min($y1, $y2) - $extra}]
        set high [expr {max($y1, $y2) + $extra}]
        rect $layer [expr {$x1 - $half}] $low [expr {$x1 + $half}] $high
    } else {
        set low [expr {min($x1, $x2) - $extra}]
        set high [expr {max($x1, $x2) + $extra}]
        rect $layer $low [expr {$y1 - $half}] $high [expr {$y1 + $half}]
    }
}

proc via {type x y} { square $type $x $y 0.1 }

# A label on a 0.2 um square of metal, made a port when it has an index
proc pin {net layer x y {index ""}} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    if {$index ne ""} {
        select area label
        port make $index
    }
    select clear
}

# Widens the span of a track, kept as {low high track} under key in the caller's array, to reach x
proc widen_span {spans key x track} {
    upvar $spans span
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}] $track]
    } else {
        set span($key) [list $x $x $track]
    }
}

# KIT DEVICES
# Generated device cells, one for each set of parameters
array set made {}
proc device_cell {generator parameters} {
    global made block
    set key "$generator $parameters"
    if {[info exists made($key)]} { return $made($key) }
    box values 0 0 0 0
    magic::gencell $generator probe {*}$parameters
    set generated [instance list celldef probe]
    select cell probe
    delete
    load $block
    # Magic names a generated cell by a short hash of its parameter values, which two sizes may
    # share, so each cell is renamed before the next one is made.
    set cell [format "%s_%d" [namespace tail $generator] [array size made]]
    cellname rename $generated $cell
    set made($key) $cell
    return $cell
}

proc put {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
    select clear
}
