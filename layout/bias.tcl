# DEVICE SIZES (from cells/bias.spice, width and length in um)
# A device is {width length fingers}. The reference and the vbp sink keep the single 12 um finger of
# the core's MN and MNB units, and the PMOS diodes the single 2 um finger of the preamp's tail units.
# A narrower finger carries more current at the same gate voltage (57% more at 2 uA for 1 um fingers
# against one 12 um finger), so splitting every unit into equal narrow fingers would break the
# mirrors between blocks. The sinks narrowed for their high drains keep one finger each.
array set size {
    ref         {12 1 1}
    vbp_sink    {12 1 1}
    psink       {10 1 1}
    cpsink      {5 1 1}
    sink_dummy  {12 1 1}
    cn          {6 1 1}
    cn2         {2 1 1}
    vbp_switch  {2 0.45 1}
    lsn         {2 0.45 1}
    invn        {1 0.45 1}
    pdiode      {2 2 1}
    cnsource    {1 2 1}
    vbp_diode   {2 2 1}
    diode_dummy {2 2 1}
    cp          {24 1 2}
    pull        {2 0.4 1}
    lsp         {0.5 2 1}
    invp        {1 0.4 1}
}
set filter_size 10.0           ;# XCn plate
set hold_size 20.0             ;# XCnb plate

# PITCHES AND SPACINGS (um)
set track_pitch 0.6            ;# M3 tracks in a channel
set spine_pitch 0.5            ;# M4 spines
set resistor_pitch 2.5         ;# rhigh columns, 1.6 um between their pSD

# SETUP
drc off
snap internal
cellname create bias
load bias
select top cell
set output $env(GDS_OUT)         ;# set by make layout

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
    load bias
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

# TRANSISTOR ROWS
# Every row has a gate channel below it and a source-drain channel above it, each a set of M3
# tracks. Gates are contacted at the bottom only, and the devices of a row are aligned at the top.
# M4 spines left of the rows join the channels of one net.
set row_left 0.0
set pins {}

proc mos {row name kind sizename drain gate source} {
    global size rows cursor pins
    lassign $size($sizename) width length fingers
    set generator sg13g2::sg13_$kind
    set finger [expr {double($width) / $fingers}]
    if {$finger > [dict get $rows($row) tallest] + 0.001} { error "$name has fingers taller than row $row allows" }
    set parameters [list w $finger l $length nf $fingers m 1 guard 0 topc 0 botc 1 viagate 0]
    set cell [device_cell $generator $parameters]
    set pitch [expr {$length + 0.38}]
    set half [expr {$fingers * $pitch / 2.0 + 0.15}]
    set base [dict get $rows($row) base]
    set top [expr {$base + [dict get $rows($row) tallest]}]
    set bottom [expr {$top - $finger}]
    set x [expr {$cursor($row) + $half}]
    set y [expr {$bottom + $finger / 2.0}]
    put $cell $name $x $y
    for {set column 0} {$column <= $fingers} {incr column} {
        set net [expr {$column % 2 == 0 ? $drain : $source}]
        set column_x [expr {$x + ($column - $fingers / 2.0) * $pitch}]
        lappend pins [list $row sd $net $column_x $top]
        # narrow contacts get Metal1 up to the M1.d area
        if {$finger < 0.6} {
            rect m1 [expr {$column_x - 0.15}] [expr {$bottom + $finger / 2.0}] [expr {$column_x + 0.15}] \
                [expr {$top + 0.3}]
        }
    }
    # The gate via sits below the poly contact, clear of the source and drain Metal2.
    for {set finger_index 0} {$finger_index < $fingers} {incr finger_index} {
        set gate_x [expr {$x + ($finger_index - ($fingers - 1) / 2.0) * $pitch}]
        rect m1 [expr {$gate_x - 0.12}] [expr {$bottom - 0.65}] [expr {$gate_x + 0.12}] [expr {$bottom - 0.2}]
        via via1 $gate_x [expr {$bottom - 0.5}]
        lappend pins [list $row gate $gate $gate_x [expr {$bottom - 0.5}]]
    }
    set cursor($row) [expr {$x + $half + 1.5}]
}

# ROW CONTENTS
# Each row: the tie and its net, the tallest finger, and the tracks of both channels from the
# bottom up ("-" leaves a track empty). vbp, vbp_stack, en and its inverses swing when en does, so
# a supply track or an empty one stands between them and the bias lines.
set row_order {mirror_n other_n diode_p other_p}
set row_spec {
    mirror_n {tie p supply vss tallest 12
              gate_tracks {vss vbn}
              sd_tracks {vbp_stack vss ibias pdiode vcp}}
    other_n  {tie p supply vss tallest 6
              gate_tracks {vcn cn2_mid vcn2 - en enable_n}
              sd_tracks {ndrop vcn cn2_mid vcn2 vss vbp vbp_stack enable_n enable_p}}
    diode_p  {tie n supply vdd tallest 2
              gate_tracks {pdiode vdd vbp}
              sd_tracks {vbp vdd pdiode vcn vcn2}}
    other_p  {tie n supply vdd tallest 12
              gate_tracks {vcp - - enable_p enable_n}
              sd_tracks {vcp pdrop vdd vbp enable_n enable_p}}
}

# Row heights, from the bottom up
set level 0.0
foreach row $row_order {
    set spec [dict get $row_spec $row]
    set gate_tracks [dict get $spec gate_tracks]
    set sd_tracks [dict get $spec sd_tracks]
    set tallest [dict get $spec tallest]
    set tie_height [expr {[dict get $spec tie] eq "n" ? 1.0 : 0.6}]
    set track_y {}
    set k 0
    foreach net $gate_tracks {
        dict set track_y gate $net [expr {$level + 0.5 + $k * $track_pitch}]
        incr k
    }
    set base [expr {$level + 0.5 + [llength $gate_tracks] * $track_pitch + 0.8}]
    set tie_bottom [expr {$base + $tallest + 1.3}]
    set tie_top [expr {$tie_bottom + $tie_height}]
    set k 0
    foreach net $sd_tracks {
        dict set track_y sd $net [expr {$tie_top + 1.0 + $k * $track_pitch}]
        incr k
    }
    set rows($row) [dict create base $base tallest $tallest tie_bottom $tie_bottom tie_top $tie_top tracks $track_y \
        tie [dict get $spec tie] supply [dict get $spec supply]]
    set cursor($row) [expr {$row_left + 1.0}]
    set level [expr {$tie_top + 1.0 + [llength $sd_tracks] * $track_pitch + 0.8}]
}
set transistor_top $level

# VBN MIRROR ROW
# The reference stands between the pdiode and vbp sinks, the half unit for vcp at the end, and a
# shorted unit closes each end.
mos mirror_n dummy_na hv_nmos sink_dummy vss vss vss
mos mirror_n XMpsink hv_nmos psink pdiode vbn vss
mos mirror_n XMref hv_nmos ref ibias vbn vss
mos mirror_n XMvbp_sink hv_nmos vbp_sink vbp_stack vbn vss
mos mirror_n XMcpsink hv_nmos cpsink vcp vbn vss
mos mirror_n dummy_nb hv_nmos sink_dummy vss vss vss

# VCN AND VCN2 DIODES, VBP SWITCH AND ENABLE, NMOS
mos other_n XMcn hv_nmos cn vcn vcn ndrop
mos other_n XMcn2a hv_nmos cn2 vcn2 vcn2 cn2_mid
mos other_n XMcn2b hv_nmos cn2 cn2_mid cn2_mid vss
mos other_n XMvbp_switch hv_nmos vbp_switch vbp en vbp_stack
mos other_n XMlsn hv_nmos lsn enable_n en vss
mos other_n XMinvn hv_nmos invn enable_p enable_n vss

# PMOS DIODE ROW
mos diode_p dummy_pa hv_pmos diode_dummy vdd vdd vdd
mos diode_p XMvbp_diode hv_pmos vbp_diode vbp vbp vdd
mos diode_p XMpdiode hv_pmos pdiode pdiode pdiode vdd
mos diode_p XMcnsource hv_pmos cnsource vcn pdiode vdd
mos diode_p XMcn2source hv_pmos cnsource vcn2 pdiode vdd
mos diode_p dummy_pb hv_pmos diode_dummy vdd vdd vdd

# VCP DIODE AND ENABLE, PMOS
mos other_p XMcp hv_pmos cp vcp vcp pdrop
mos other_p XMlsp hv_pmos lsp enable_n vcp vdd
mos other_p XMpull hv_pmos pull vbp enable_p vdd
mos other_p XMinvp hv_pmos invp enable_p enable_n vdd

# TIES AND WELLS
set rows_right 0.0
foreach row $row_order { set rows_right [expr {max($rows_right, $cursor($row))}] }
foreach row $row_order {
    set info $rows($row)
    set left [expr {$row_left - 0.6}]
    set right [expr {$rows_right + 0.3}]
    set bottom [dict get $info tie_bottom]
    set top [dict get $info tie_top]
    if {[dict get $info tie] eq "p"} {
        rect hvpsd $left $bottom $right $top
        rect hvpsc [expr {$left + 0.07}] [expr {$bottom + 0.07}] [expr {$right - 0.07}] [expr {$top - 0.07}]
    } else {
        rect hvnsd $left $bottom $right $top
        rect hvnsc [expr {$left + 0.07}] [expr {$bottom + 0.07}] [expr {$right - 0.07}] [expr {$top - 0.07}]
        rect nwell [expr {$left - 0.7}] [expr {[dict get $info base] - 1.0}] [expr {$right + 0.7}] [expr {$top + 0.7}]
    }
    rect m1 $left $bottom $right $top
    lappend pins [list $row tie [dict get $info supply] [expr {$row_left - 0.3}] [expr {($bottom + $top) / 2.0}]]
}

# SPINES
# One M4 spine per net that leaves its channel or is a port, in a field left of the rows, from
# the rows outwards ("-" leaves a place empty). The nets that swing with en stand nearest the rows,
# apart from each other, and vdd separates them from the bias lines. On the first cut, with vcp
# between vcn and vbp and pdrop beside enable_n, en falling kicked vcp by 20 mV.
set field_order {enable_p - enable_n - en vbp_stack vbp - vdd pdrop vcp pdiode vcn cn2_mid vcn2 ndrop vss ibias vbn vbnb}
set field_nets {}
set spine_x [dict create]
set k 0
foreach net $field_order {
    if {$net ne "-"} {
        dict set spine_x $net [expr {$row_left - 2.0 - $k * $spine_pitch}]
        lappend field_nets $net
    }
    incr k
}
set field_left [expr {$row_left - 2.0 - ($k - 1) * $spine_pitch}]

# CHANNEL WIRING
# Risers on M2 from each pin to its track, M3 tracks spanning their pins and spine, via3 to the spine
array set span {}
array set attach {}
foreach pin $pins {
    lassign $pin row kind net x y
    set tracks [dict get $rows($row) tracks]
    set channel [expr {$kind eq "gate" ? "gate" : "sd"}]
    if {![dict exists $tracks $channel $net]} { error "no $channel track for $net in row $row" }
    set track [dict get $tracks $channel $net]
    if {$kind eq "tie"} { via via1 $x $y }
    wire m2 $x $y $x $track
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
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        set low [expr {min($low, $x)}]
        via via3 $x $track
        lappend attach($net) $track
    }
    set high [expr {max($high, $low + 0.5)}]
    wire m3 $low $track $high $track
}

# RESISTORS
# Each rhigh stands in its own column left of the spine field. Its heads go up a via stack to a
# Metal5 strap that crosses the field to the spine of its net. Every head has a height of its own,
# so that no strap passes over another column's head.
set resistors {
    XRn  20 ibias vbn   14.0
    XRnb 20 ibias vbnb  38.0
    XRcp 62 vdd   pdrop 2.0
    XRcn 62 ndrop vss   0.5
}
set resistor_cells {}
set k 0
foreach {name length top_net bottom_net bottom_head} $resistors {
    set cell [device_cell sg13g2::rhigh [list w 0.5 l $length bar 0 guard 0]]
    if {$cell ni $resistor_cells} { lappend resistor_cells $cell }
    set x [expr {$field_left - 2.0 - $k * $resistor_pitch}]
    # the heads' Metal2 pads sit 0.24 um beyond each end of the body
    set reach [expr {$length / 2.0 + 0.24}]
    put $cell $name $x [expr {$bottom_head + $reach}]
    foreach {net y} [list $bottom_net $bottom_head $top_net [expr {$bottom_head + 2 * $reach}]] {
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.4}] [expr {$x + 0.18}] [expr {$y + 0.4}]
        foreach type {via2 via3 via4} { via $type $x $y }
        foreach layer {m3 m4} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}] }
        set spine [dict get $spine_x $net]
        wire m5 $x $y $spine $y
        via via4 $spine $y
        lappend attach($net) $y
    }
    incr k
}
set resistors_left [expr {$field_left - 2.0 - ($k - 1) * $resistor_pitch - 0.5}]

# FILTER CAPACITORS
# Both plates stand above the rows, their bottom plates on vss joined on Metal5 and dropped to the
# vss spine. Each top plate leaves downwards on TopMetal1 to a Metal5 island below the plates:
# vbnb's straight onto its spine, vbn's along a Metal5 strap further down.
set hold_m5 [expr {$hold_size + 1.2}]
set filter_m5 [expr {$filter_size + 1.2}]
set plate_bottom [expr {$transistor_top + 4.5}]
set hold_x [expr {$field_left - 0.5 + $hold_m5 / 2.0}]
set filter_x [expr {$hold_x + $hold_m5 / 2.0 + 1.5 + $filter_m5 / 2.0}]
set hold_y [expr {$plate_bottom + $hold_m5 / 2.0}]
set filter_y [expr {$plate_bottom + $filter_m5 / 2.0}]
put [device_cell sg13g2::cap_cmim [list w $hold_size l $hold_size]] XCnb $hold_x $hold_y
put [device_cell sg13g2::cap_cmim [list w $filter_size l $filter_size]] XCn $filter_x $filter_y
square m6 $hold_x $hold_y [expr {$hold_size / 2.0 + 0.3}]
square m6 $filter_x $filter_y [expr {$filter_size / 2.0 + 0.3}]

# bottom plates
rect m5 $hold_x [expr {$plate_bottom + 1.0}] $filter_x [expr {$plate_bottom + $filter_m5 - 1.0}]
set vss_x [dict get $spine_x vss]
via via4 $vss_x [expr {$plate_bottom + 1.0}]
lappend attach(vss) [expr {$plate_bottom + 1.0}]

# top plates
proc drop {x top bottom} {
    rect m6 [expr {$x - 0.82}] $bottom [expr {$x + 0.82}] $top
    rect m6 [expr {$x - 0.82}] [expr {$bottom - 0.63}] [expr {$x + 0.82}] [expr {$bottom + 0.63}]
    square via5 $x $bottom 0.31
}
set vbnb_x [dict get $spine_x vbnb]
set island_y [expr {$plate_bottom - 1.2}]
drop $vbnb_x $hold_y $island_y
via via4 $vbnb_x $island_y
lappend attach(vbnb) $island_y

set vbn_x [dict get $spine_x vbn]
set strap_y [expr {$plate_bottom - 3.0}]
drop $filter_x $filter_y $strap_y
rect m5 [expr {$vbn_x - 0.31}] [expr {$strap_y - 0.31}] [expr {$filter_x + 0.31}] [expr {$strap_y + 0.31}]
via via4 $vbn_x $strap_y
lappend attach(vbn) $strap_y

# SPINE WIRES
foreach net $field_nets {
    if {![info exists attach($net)]} { error "spine of $net reaches nothing" }
    set x [dict get $spine_x $net]
    set low [tcl::mathfunc::min {*}$attach($net)]
    set high [expr {max([tcl::mathfunc::max {*}$attach($net)], $low + 0.5)}]
    wire m4 $x $low $x $high
}

# PORTS
set ports {vdd vss ibias en vbn vbnb vcn vcp vbp vcn2}
set index 1
foreach net $ports {
    set x [dict get $spine_x $net]
    set y [tcl::mathfunc::min {*}$attach($net)]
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
puts [format "bias: %.2f x %.2f um" [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
    [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
gds write $output

# Magic writes rhigh without its nSD and EXTBlock layers, which the kit's rules and LVS deck need
# to recognise the resistor. Both equal the resistor's own pSD, so they are copied from it.
set add_layers {
import sys
import klayout.db as db
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
for name in sys.argv[2:]:
    cell = layout.cell(name)
    if cell is None or cell.shapes(psd).is_empty():
        sys.exit(f"no pSD in resistor cell {name}")
    region = db.Region(cell.shapes(psd))
    for number in (7, 111):
        cell.shapes(layout.layer(number, 0)).insert(region)
layout.write(path)
}
exec $env(PYTHON_EXE) -c $add_layers $output {*}$resistor_cells
quit -noprompt
