# SETUP
drc off
snap internal
cellname create cmp_latch
load cmp_latch
select top cell
set output $env(GDS_OUT)         ;# set by make layout

set track_pitch 0.6
set spine_pitch 0.5
set device_gap 0.8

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

# Generated device cells, one for each set of parameters
array set made {}
proc device_cell {generator parameters} {
    global made
    set key "$generator $parameters"
    if {[info exists made($key)]} { return $made($key) }
    box values 0 0 0 0
    magic::gencell $generator probe {*}$parameters
    set generated [instance list celldef probe]
    select cell probe
    delete
    load cmp_latch
    # Magic names a generated cell by a short hash of its parameter values, which two sizes can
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

# ROWS
# Every row has a gate channel below it and a source-drain channel above it, each a set of M3
# tracks. Two nets in braces share one track, each on its own side of the axis, which keeps the
# two sides mirror images wherever they need not cross. A supply written as =vss or =vddl is a shield
# track from one supply spine to the other, so that each net of a pair has the same neighbours.
# Nets listed under even get tracks of the same span, so the pair's outer x1 columns and inner x2
# columns see the same wire.
set row_order {n_pair n_tail p_eq n_cross p_cross}
set row_spec {
    n_pair  {tie p supply vss tallest 2 even {{outp outn} {x1 x2}}
             gate_tracks {=vss outp outn =vss}
             sd_tracks {vss x1 x2 =vss tail}}
    n_tail  {tie p supply vss tallest 2 even {}
             gate_tracks {cmp_clk}
             sd_tracks {vss tail}}
    p_eq    {tie n supply vddl tallest 1 even {}
             gate_tracks {cmp_clk}
             sd_tracks {vddl x1 x2 =vddl}}
    n_cross {tie p supply vss tallest 2 even {}
             gate_tracks {=vss lo1 lo2 =vss q qb =vss {set reset}}
             sd_tracks {vss {lo1 lo2} {x1 x2} {set reset} {qb q} dec}}
    p_cross {tie n supply vddl tallest 2 even {}
             gate_tracks {cmp_clk =vddl lo1 lo2 =vddl q qb =vddl {set reset}}
             sd_tracks {vddl {lo1 lo2} =vddl {set reset} {qn2 qn1} {qb q} dec}}
}

# Track heights of one channel from its first track up; returns the height above the last one
set shields {}
proc channel {channel entries first} {
    global track_y shields track_pitch
    set y $first
    foreach entry $entries {
        foreach net $entry {
            if {[string index $net 0] eq "="} {
                lappend shields [string range $net 1 end] $y
            } else {
                dict set track_y $channel $net $y
            }
        }
        set y [expr {$y + $track_pitch}]
    }
    return $y
}

set level 0.0
foreach row $row_order {
    set spec [dict get $row_spec $row]
    set tallest [dict get $spec tallest]
    set tie_height [expr {[dict get $spec tie] eq "n" ? 1.0 : 0.6}]
    set track_y {}
    set base [expr {[channel gate [dict get $spec gate_tracks] [expr {$level + 0.5}]] + 0.8}]
    set tie_bottom [expr {$base + $tallest + 1.3}]
    set tie_top [expr {$tie_bottom + $tie_height}]
    set level [expr {[channel sd [dict get $spec sd_tracks] [expr {$tie_top + 1.0}]] + 0.8}]
    set rows($row) [dict create base $base tallest $tallest tie_bottom $tie_bottom tie_top $tie_top \
        tracks $track_y tie [dict get $spec tie] supply [dict get $spec supply] even [dict get $spec even]]
    # distance from the axis taken on each side
    set reach($row,left) [expr {$device_gap / 2.0}]
    set reach($row,right) [expr {$device_gap / 2.0}]
}

# DEVICES
# The block is mirrored about x = 0, with x1, lo1, set and qb on the left and x2, lo2, reset and q on
# the right. A device is drawn at centre x with its fingers aligned at the top of its row. Even
# columns of source and drain carry the first net, odd ones the second. Gates are contacted at the
# bottom only.
set pins {}
proc place {row name kind width length fingers x first gate second} {
    global rows pins
    set finger [expr {double($width) / $fingers}]
    if {$finger > [dict get $rows($row) tallest] + 0.001} { error "$name has fingers taller than row $row allows" }
    set parameters [list w $finger l $length nf $fingers m 1 guard 0 topc 0 botc 1 viagate 0]
    # The generator puts the poly contact of a 0.3 um diffusion too near its source and drain contacts.
    if {$finger < 0.35} { lappend parameters gate_to_polycont 0.3 }
    set cell [device_cell sg13g2::sg13_$kind $parameters]
    set pitch [expr {$length + 0.38}]
    set top [expr {[dict get $rows($row) base] + [dict get $rows($row) tallest]}]
    set bottom [expr {$top - $finger}]
    put $cell $name $x [expr {$bottom + $finger / 2.0}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set net [expr {$column % 2 == 0 ? $first : $second}]
        set column_x [expr {$x + ($column - $fingers / 2.0) * $pitch}]
        lappend pins [list $row sd $net $column_x $top]
        # narrow contacts get Metal1 up to the M1.d area
        if {$finger < 0.6} {
            rect m1 [expr {$column_x - 0.15}] [expr {$bottom + $finger / 2.0}] [expr {$column_x + 0.15}] \
                [expr {$top + 0.3}]
        }
    }
    # The gate via sits below the poly contact, clear of the source and drain Metal2.
    for {set index 0} {$index < $fingers} {incr index} {
        set gate_x [expr {$x + ($index - ($fingers - 1) / 2.0) * $pitch}]
        rect m1 [expr {$gate_x - 0.12}] [expr {$bottom - 0.65}] [expr {$gate_x + 0.12}] [expr {$bottom - 0.2}]
        via via1 $gate_x [expr {$bottom - 0.5}]
        lappend pins [list $row gate $gate $gate_x [expr {$bottom - 0.5}]]
    }
}

proc half_width {length fingers} { return [expr {$fingers * ($length + 0.38) / 2.0 + 0.15}] }

# One device on the axis
proc centre {row name kind width length fingers first gate second} {
    global reach device_gap
    place $row $name $kind $width $length $fingers 0.0 $first $gate $second
    set edge [expr {[half_width $length $fingers] + $device_gap}]
    set reach($row,left) $edge
    set reach($row,right) $edge
}

# A pair outward of what the row holds, the right device the mirror image of the left one
proc mirror {row kind width length fingers left right} {
    global reach device_gap
    set half [half_width $length $fingers]
    set x [expr {max($reach($row,left), $reach($row,right)) + $half}]
    lassign $left name first gate second
    place $row $name $kind $width $length $fingers [expr {-$x}] $first $gate $second
    lassign $right name first gate second
    if {$fingers % 2 == 1} { lassign [list $second $first] first second }
    place $row $name $kind $width $length $fingers $x $first $gate $second
    set reach($row,left) [expr {$x + $half + $device_gap}]
    set reach($row,right) $reach($row,left)
}

# The supply risers of a row stand in the gap after its last mirrored pair, one on each side
proc tie_pins {row} {
    global reach device_gap rows pins
    set x [expr {$reach($row,left) - $device_gap / 2.0}]
    set y [expr {([dict get $rows($row) tie_bottom] + [dict get $rows($row) tie_top]) / 2.0}]
    foreach side {-1 1} {
        via via1 [expr {$side * $x}] $y
        lappend pins [list $row sd [dict get $rows($row) supply] [expr {$side * $x}] $y]
    }
}

# One device outward on the left
proc left {row name kind width length fingers first gate second} {
    global reach device_gap
    set half [half_width $length $fingers]
    set x [expr {$reach($row,left) + $half}]
    place $row $name $kind $width $length $fingers [expr {-$x}] $first $gate $second
    set reach($row,left) [expr {$x + $half + $device_gap}]
}

# STRONGARM
# The tail device has a row of its own above the pair, so that no cmp_clk wire passes the inputs.
# Beside the inner units of the pair its gate coupled 0.1 fF more to outn than to outp, which moved
# the threshold of the extracted latch by some 0.5 mV.
centre n_tail Mt lv_nmos 4 0.13 2 tail cmp_clk vss
tie_pins n_tail

# Input pair in common centroid, each device as two 2 um units (M1 M2 M2 M1 from the left). Every x1
# column faces an x2 column and the inner tail columns face each other.
mirror n_pair lv_nmos 2 2 1 {M2a x2 outn tail} {M2b x2 outn tail}
# tail spines in the gaps between the units, as far from x1 as from x2
set tail_x [expr {$reach(n_pair,left) - $device_gap / 2.0}]
mirror n_pair lv_nmos 2 2 1 {M1a tail outp x1} {M1b tail outp x1}
tie_pins n_pair

# Equalizer on the axis between the pair and the cross pairs, x1 on its left and x2 on its right
centre p_eq Meq lv_pmos 1 0.13 1 x1 cmp_clk x2
tie_pins p_eq

mirror n_cross lv_nmos 2 0.25 1 {M3 x1 lo2 lo1} {M4 x2 lo1 lo2}
mirror n_cross lv_nmos 0.3 0.13 1 {Msn set lo1 vss} {Mrn reset lo2 vss}
mirror p_cross lv_pmos 2 0.25 1 {M5 vddl lo2 lo1} {M6 vddl lo1 lo2}
mirror p_cross lv_pmos 0.3 4 1 {Mp1 lo1 cmp_clk vddl} {Mp2 lo2 cmp_clk vddl}
mirror p_cross lv_pmos 0.5 0.13 1 {Msp set lo1 vddl} {Mrp reset lo2 vddl}

# SR LATCH AND OUTPUT
# The two halves of the SR latch are mirror images too. set and reset both start to rise while lo1
# and lo2 fall together, and a difference in their loads reaches lo1 and lo2 through the buffers
# (it moved the threshold by more than 1 mV). The output inverter stands at the left end.
mirror n_cross lv_nmos 0.5 0.13 1 {Mr3 qb set vss} {Mq3 q reset vss}
mirror n_cross lv_nmos 0.5 0.13 1 {Mr4 vss q qb} {Mq4 vss qb q}
mirror p_cross lv_pmos 1 0.13 1 {Mr1 vddl set qn2} {Mq1 vddl reset qn1}
mirror p_cross lv_pmos 1 0.13 1 {Mr2 qn2 q qb} {Mq2 qn1 qb q}
foreach row {n_cross p_cross} { tie_pins $row }
left n_cross Mon lv_nmos 1 0.13 1 dec qb vss
left p_cross Mop lv_pmos 2 0.13 1 dec qb vddl

# TIES AND WELLS
foreach row $row_order {
    set info $rows($row)
    set left [expr {-$reach($row,left) - 0.3}]
    set right [expr {$reach($row,right) + 0.3}]
    set bottom [dict get $info tie_bottom]
    set top [dict get $info tie_top]
    if {[dict get $info tie] eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
        rect nwell [expr {$left - 0.7}] [expr {[dict get $info base] - 1.0}] [expr {$right + 0.7}] [expr {$top + 0.7}]
    }
    rect $diffusion $left $bottom $right $top
    rect $contact [expr {$left + 0.07}] [expr {$bottom + 0.07}] [expr {$right - 0.07}] [expr {$top - 0.07}]
    rect m1 $left $bottom $right $top
}

# SPINES
# One M4 spine per net that joins rows or is a port. cmp_clk runs on the axis and the nets of the two
# sides at mirror places beside it. The supplies and inputs have a spine in each of the fields either
# side of the devices, and dec one in the left field.
set spine_x [dict create cmp_clk 0.0 x1 -1.0 x2 1.0 lo1 -1.5 lo2 1.5 set -2.5 reset 2.5 qb -3.0 q 3.0]
dict set spine_x tail [list [expr {-$tail_x}] $tail_x]
set field_start 0.0
foreach row $row_order {
    set field_start [expr {max($field_start, $reach($row,left) + 0.4, $reach($row,right) + 0.4)}]
}
set k 0
foreach net {vss vddl outp outn} {
    set x [expr {$field_start + $k * $spine_pitch}]
    dict lappend spine_x $net [expr {-$x}] $x
    incr k
}
dict set spine_x dec [expr {-$field_start - $k * $spine_pitch}]

# Spines must not meet
set all_x {}
dict for {net xs} $spine_x { foreach x $xs { lappend all_x [list $x $net] } }
set all_x [lsort -real -index 0 $all_x]
for {set i 1} {$i < [llength $all_x]} {incr i} {
    lassign [lindex $all_x [expr {$i - 1}]] x1 net1
    lassign [lindex $all_x $i] x2 net2
    if {$x2 - $x1 < 0.45} { error "spines of $net1 and $net2 too close at $x1" }
}

# CHANNEL WIRING
# Risers on M2 from each pin to its track, M3 tracks spanning their pins and spines, via3 to the spine.
# The two nets of a pair are routed alike: where their tracks differ, the risers of both reach the
# farther track and their spines span the same height, so that neither net carries more wire.
set pairs {lo1 lo2 lo2 lo1 x1 x2 x2 x1 outp outn outn outp set reset reset set q qb qb q qn1 qn2 qn2 qn1}
array set span {}
array set spine_low {}
array set spine_high {}
foreach pin $pins {
    lassign $pin row channel net x y
    set tracks [dict get $rows($row) tracks]
    if {![dict exists $tracks $channel $net]} { error "no $channel track for $net in row $row" }
    set track [dict get $tracks $channel $net]
    set end $track
    if {[dict exists $pairs $net] && [dict exists $tracks $channel [dict get $pairs $net]]} {
        set other [dict get $tracks $channel [dict get $pairs $net]]
        if {abs($other - $y) > abs($track - $y)} { set end $other }
    }
    wire m2 $x $y $x $end
    via via2 $x $track
    set key "$row $channel $net"
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}] $track]
    } else {
        set span($key) [list $x $x $track]
    }
}
foreach key [array names span] {
    lassign $key row channel net
    lassign $span($key) low high track
    if {![dict exists $spine_x $net]} { continue }
    foreach x [dict get $spine_x $net] {
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
        via via3 $x $track
        if {![info exists spine_low($net,$x)] || $track < $spine_low($net,$x)} { set spine_low($net,$x) $track }
        if {![info exists spine_high($net,$x)] || $track > $spine_high($net,$x)} { set spine_high($net,$x) $track }
    }
    set span($key) [list $low $high $track]
}
set drawn {}
foreach key [lsort [array names span]] {
    lassign $key row channel net
    lassign $span($key) low high track
    foreach group [dict get $rows($row) even] {
        if {$net ni $group} { continue }
        foreach other $group {
            lassign $span([list $row $channel $other]) other_low other_high
            set low [expr {min($low, $other_low, -$other_high)}]
            set high [expr {max($high, $other_high, -$other_low)}]
        }
    }
    # a track with one pin still needs the M3.d area, taken evenly about it
    if {$high - $low < 0.5} {
        set middle [expr {($low + $high) / 2.0}]
        set low [expr {$middle - 0.25}]
        set high [expr {$middle + 0.25}]
    }
    # nets that share a track must keep M3 spacing between their ends
    foreach other $drawn {
        lassign $other other_net other_track other_low other_high
        if {abs($other_track - $track) < 0.001 && $low < $other_high + 0.6 && $other_low < $high + 0.6} {
            error "$net and $other_net overlap on their shared track in row $row"
        }
    }
    lappend drawn [list $net $track $low $high]
    wire m3 $low $track $high $track
}
dict for {net other} $pairs {
    if {![dict exists $spine_x $net]} { continue }
    foreach x [dict get $spine_x $net] {
        set mirrored [expr {-$x}]
        if {![info exists spine_low($other,$mirrored)]} { continue }
        set spine_low($net,$x) [expr {min($spine_low($net,$x), $spine_low($other,$mirrored))}]
        set spine_high($net,$x) [expr {max($spine_high($net,$x), $spine_high($other,$mirrored))}]
    }
}
foreach {net y} $shields {
    set xs [dict get $spine_x $net]
    wire m3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    foreach x $xs {
        via via3 $x $y
        set spine_low($net,$x) [expr {min($spine_low($net,$x), $y)}]
        set spine_high($net,$x) [expr {max($spine_high($net,$x), $y)}]
    }
}
dict for {net xs} $spine_x {
    foreach x $xs {
        if {![info exists spine_low($net,$x)]} { error "spine of $net at $x reaches nothing" }
        wire m4 $x $spine_low($net,$x) $x [expr {max($spine_high($net,$x), $spine_low($net,$x) + 0.5)}]
    }
}

# PORTS
set index 1
foreach net {vddl vss outp outn cmp_clk dec} {
    set x [lindex [dict get $spine_x $net] end]
    set y $spine_low($net,$x)
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c m4
    select area label
    port make $index
    select clear
    incr index
}

# OUTPUT
select top cell
set bbox [box values]
puts [format "cmp_latch: %.2f x %.2f um" [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
    [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
gds write $output
quit -noprompt
