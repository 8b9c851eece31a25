source [file join [file dirname [info script]] draw.tcl]

# DEVICE SIZES (from cells/demux.spice, width and length in um, one finger each)
array set size {
    switch_n    {2 0.45}
    switch_p    {4 0.4}
    dummy_n     {1 0.45}
    dummy_p     {2 0.4}
    nand_p      {1 0.4}
    nand_n      {1 0.45}
    inv_p       {4 0.4}
    inv_n       {2 0.45}
}

# PITCHES AND SPACINGS (um)
set track_pitch 0.6            ;# M3 tracks in a channel
set spine_pitch 0.5            ;# M4 spines
set device_gap 1.5             ;# between hv diffusions
set well_gap 3.0               ;# between the NMOS and PMOS halves of a switch
set slice_pitch 13.5           ;# one switch with its gate

start_block demux

# ROWS
# Two rows of gates below one row of switches. Every row has a gate channel below it and a
# source-drain channel above it, each a set of M3 tracks, and the devices of a row are aligned at
# the top. A net with % is one net a slice (on% is on0, on1 and on2), its track shared by the
# three slices at one height.
# In the switch row bus is contacted at the bottom of its diffusion and runs in the gate channel,
# while the columns are contacted at the top and run in the source-drain channel, so that bus and
# a column meet only across the switch's own gate.
set row_left 0.0
set row_order {gate_n gate_p switch}
set row_spec {
    gate_n {tie_height 0.6 tallest 2
            gate_tracks {ph_f sel% on%_b}
            sd_tracks {vss nand% on%_b on%}}
    gate_p {tie_height 1.0 tallest 4
            gate_tracks {ph_f sel% on%_b}
            sd_tracks {vdd on%_b on%}}
    switch {tie_height 1.0 tallest 4
            gate_tracks {on%_b on% bus}
            sd_tracks {vss vdd out%}}
}
set slices {0 1 2}

proc slice_nets {net} {
    global slices
    if {[string first % $net] < 0} { return [list $net] }
    return [lmap k $slices { string map [list % $k] $net }]
}

set level 0.0
foreach row $row_order {
    set spec [dict get $row_spec $row]
    set tracks {}
    set k 0
    foreach entry [dict get $spec gate_tracks] {
        foreach net [slice_nets $entry] { dict set tracks gate $net [expr {$level + 0.5 + $k * $track_pitch}] }
        incr k
    }
    set base [expr {$level + 0.5 + $k * $track_pitch + 0.8}]
    set tallest [dict get $spec tallest]
    set tie_bottom [expr {$base + $tallest + 1.3}]
    set tie_top [expr {$tie_bottom + [dict get $spec tie_height]}]
    set k 0
    foreach entry [dict get $spec sd_tracks] {
        foreach net [slice_nets $entry] { dict set tracks sd $net [expr {$tie_top + 1.0 + $k * $track_pitch}] }
        incr k
    }
    set rows($row) [dict create base $base tallest $tallest tie_bottom $tie_bottom tie_top $tie_top tracks $tracks]
    set level [expr {$tie_top + 1.0 + $k * $track_pitch + 0.8}]
}

# DEVICES
# Sources and drains get no Metal2 from the generator, only a via at the top of their contacts, or
# at the bottom for the nets listed in low. A pin is {row channel net x y}.
# The switches (the devices with a net in low) have contacts over only contact_length in the middle
# of the diffusion. The Metal1 on the contacts of bus and of the column faces across the gate, and
# over the whole width it gave 0.38 fF from bus to each column, almost all of the extracted coupling.
set contact_length 0.6
set pins {}
set low_contacts {}

# The riser steps outward by 0.2 um below the diffusion to keep M2 spacing from the gate via.
proc low_contact {row net column_x side bottom strip_low} {
    global pins
    set riser_x [expr {$column_x + $side * 0.2}]
    via via1 $column_x $strip_low
    rect m2 [expr {$column_x - 0.1}] [expr {$bottom - 0.1}] [expr {$column_x + 0.1}] [expr {$strip_low + 0.15}]
    rect m2 [expr {min($column_x, $riser_x) - 0.1}] [expr {$bottom - 0.1}] \
        [expr {max($column_x, $riser_x) + 0.1}] [expr {$bottom + 0.1}]
    lappend pins [list $row gate $net $riser_x $bottom]
}

proc mos {row name kind sizename drain gate source {low {}}} {
    global size rows cursor pins device_gap contact_length low_contacts
    lassign $size($sizename) width length
    set parameters [list w $width l $length nf 1 m 1 guard 0 topc 0 botc 1 viagate 0 viasrc 0 viadrn 0]
    # the generator centres the Metal1 of the contacts 0.095 um above the diffusion's centre
    set strip [expr {$width - 0.14}]
    if {$low ne {}} {
        lappend parameters diffcov [expr {100.0 * $contact_length / $strip}]
        set strip $contact_length
    }
    set cell [device_cell sg13g2::sg13_$kind $parameters]
    set half [expr {($length + 0.38) / 2.0 + 0.15}]
    set top [expr {[dict get $rows($row) base] + [dict get $rows($row) tallest]}]
    set bottom [expr {$top - $width}]
    set x [expr {$cursor($row) + $half}]
    set y [expr {$bottom + $width / 2.0}]
    put $cell $name $x $y
    set strip_low [expr {$y + 0.095 - $strip / 2.0 + 0.145}]
    set strip_high [expr {$y + 0.095 + $strip / 2.0 - 0.145}]
    foreach side {-1 1} net [list $drain $source] {
        set column_x [expr {$x + $side * ($length + 0.38) / 2.0}]
        if {$net in $low} {
            low_contact $row $net $column_x $side $bottom $strip_low
            lappend low_contacts [list $name $net $column_x $side $bottom $strip_low]
        } else {
            via via1 $column_x $strip_high
            lappend pins [list $row sd $net $column_x $strip_high]
        }
    }
    # The gate via sits below the poly contact, clear of the source and drain contacts.
    rect m1 [expr {$x - 0.12}] [expr {$bottom - 0.65}] [expr {$x + 0.12}] [expr {$bottom - 0.2}]
    via via1 $x [expr {$bottom - 0.5}]
    lappend pins [list $row gate $gate $x [expr {$bottom - 0.5}]]
    set cursor($row) [expr {$x + $half + $device_gap}]
}

proc slice_left {k} {
    global row_left slice_pitch
    return [expr {$row_left + $k * $slice_pitch}]
}

# Every slice is the same drawing moved by slice_pitch. The switch keeps its NMOS on the left and
# its PMOS on the right, each with its dummy on the column side, so a column lies between the bus
# contacts of its own switch and never next to another column.
array set island {}
foreach k $slices {
    foreach row $row_order { set cursor($row) [slice_left $k] }

    mos gate_n XG${k}_nb hv_nmos nand_n nand$k ph_f vss
    mos gate_n XG${k}_na hv_nmos nand_n on${k}_b sel$k nand$k
    mos gate_n XG${k}_in hv_nmos inv_n on$k on${k}_b vss
    mos gate_p XG${k}_pa hv_pmos nand_p on${k}_b sel$k vdd
    mos gate_p XG${k}_pb hv_pmos nand_p on${k}_b ph_f vdd
    mos gate_p XG${k}_ip hv_pmos inv_p on$k on${k}_b vdd

    set n_left $cursor(switch)
    mos switch XSD${k}_n hv_nmos switch_n bus on$k out$k {bus}
    mos switch XSD${k}_dummy_n hv_nmos dummy_n out$k on${k}_b out$k
    set n_right [expr {$cursor(switch) - $device_gap}]
    set cursor(switch) [expr {$n_right + $well_gap}]
    set p_left $cursor(switch)
    mos switch XSD${k}_dummy_p hv_pmos dummy_p out$k on$k out$k
    mos switch XSD${k}_p hv_pmos switch_p out$k on${k}_b bus {bus}
    set p_right [expr {$cursor(switch) - $device_gap}]
    if {$p_right + $well_gap > [slice_left [expr {$k + 1}]] + 0.001} { error "slice $k is wider than slice_pitch" }
    set island($k) [list $n_left $n_right $p_left $p_right]
}
set rows_right [expr {[slice_left [lindex $slices end]] + $slice_pitch - $well_gap}]

# The Metal of the next slice's bus contact, without its NMOS, stands right of the last slice, so
# that column 2 sees the same bus metal on its right as the other columns. Without it column 2 had
# 0.015 fF less from bus.
set found [lsearch -index 0 -inline $low_contacts XSD0_n]
lassign $found name net column_x side bottom strip_low
set column_x [expr {$column_x + [llength $slices] * $slice_pitch}]
set strip_bottom [expr {$strip_low - 0.145}]
rect m1 [expr {$column_x - 0.13}] $strip_bottom [expr {$column_x + 0.13}] [expr {$strip_bottom + $contact_length}]
low_contact switch bus $column_x $side $bottom $strip_low

# TIES AND WELLS
# The gate rows have one tie each over the whole width. The switch row has a substrate tie over
# each NMOS half and an nwell tie over each PMOS half, in a well of its own.
proc tie {row kind left right} {
    global rows pins
    set bottom [dict get $rows($row) tie_bottom]
    set top [dict get $rows($row) tie_top]
    rect hv${kind}sd $left $bottom $right $top
    rect hv${kind}sc [expr {$left + 0.07}] [expr {$bottom + 0.07}] [expr {$right - 0.07}] [expr {$top - 0.07}]
    rect m1 $left $bottom $right $top
    if {$kind eq "n"} {
        rect nwell [expr {$left - 0.7}] [expr {[dict get $rows($row) base] - 1.0}] [expr {$right + 0.7}] [expr {$top + 0.7}]
    }
    set x [expr {$left + 0.3}]
    set y [expr {($bottom + $top) / 2.0}]
    via via1 $x $y
    lappend pins [list $row sd [expr {$kind eq "n" ? "vdd" : "vss"}] $x $y]
}
tie gate_n p [expr {$row_left - 0.6}] [expr {$rows_right + 0.3}]
tie gate_p n [expr {$row_left - 0.6}] [expr {$rows_right + 0.3}]
foreach k $slices {
    lassign $island($k) n_left n_right p_left p_right
    tie switch p [expr {$n_left - 0.6}] [expr {$n_right + 0.3}]
    tie switch n [expr {$p_left - 0.6}] [expr {$p_right + 0.3}]
}

# SPINES
# ph_f and the supplies on M4 left of the rows. The gate nets of a slice join their rows on M4 in
# the space right of the slice's gates, under its PMOS half.
set field_order {ph_f vss vdd}
set spine_x [dict create]
set k 0
foreach net $field_order {
    dict set spine_x $net [expr {$row_left - 2.0 - $k * $spine_pitch}]
    incr k
}
set field_left [expr {$row_left - 2.0 - ($k - 1) * $spine_pitch - 0.5}]
foreach k $slices {
    set x [expr {[slice_left $k] + 7.0}]
    foreach net [list sel$k on$k on${k}_b] {
        dict set spine_x $net $x
        set x [expr {$x + $spine_pitch}]
    }
}

# CHANNEL WIRING
# Risers on M2 from each pin to its track, M3 tracks spanning their pins and spine, via3 to the spine
array set span {}
array set attach {}
foreach pin $pins {
    lassign $pin row channel net x y
    set tracks [dict get $rows($row) tracks]
    if {![dict exists $tracks $channel $net]} { error "no $channel track for $net in row $row" }
    set track [dict get $tracks $channel $net]
    wire m2 $x $y $x $track
    via via2 $x $track
    widen_span span "$row $channel $net" $x $track
}
# bus leaves on its track to the left edge
lassign $span(switch\ gate\ bus) low high track
set span(switch\ gate\ bus) [list $field_left $high $track]

array set drawn {}
foreach key [lsort [array names span]] {
    lassign $key row channel net
    lassign $span($key) low high track
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
        via via3 $x $track
        lappend attach($net) $track
    }
    set high [expr {max($high, $low + 0.5)}]
    # nets that share a track height must keep M3 spacing with their endcaps
    foreach other [array names drawn "$row $channel *"] {
        lassign $drawn($other) other_low other_high other_track
        if {$other_track == $track && $low < $other_high + 0.6 && $other_low < $high + 0.6} {
            error "tracks of $key and $other meet"
        }
    }
    set drawn($key) [list $low $high $track]
    wire m3 $low $track $high $track
}

dict for {net x} $spine_x {
    if {![info exists attach($net)]} { error "spine of $net reaches nothing" }
    set low [tcl::mathfunc::min {*}$attach($net)]
    set high [expr {max([tcl::mathfunc::max {*}$attach($net)], $low + 0.5)}]
    wire m4 $x $low $x $high
}

# PORTS
# Columns on the top edge, bus on the left edge, select lines, ph_f and supplies at the bottom of
# their spines. on and on_b are labelled for probes.
set index 1
foreach net {vdd vss bus out0 out1 out2 ph_f sel0 sel1 sel2} {
    if {[dict exists $spine_x $net]} {
        pin $net m4 [dict get $spine_x $net] [tcl::mathfunc::min {*}$attach($net)] $index
    } elseif {$net eq "bus"} {
        pin bus m3 [expr {$field_left + 0.1}] [dict get $rows(switch) tracks gate bus] $index
    } else {
        lassign $drawn(switch\ sd\ $net) low high track
        pin $net m3 [expr {($low + $high) / 2.0}] $track $index
    }
    incr index
}
foreach k $slices {
    foreach net [list on$k on${k}_b] {
        pin $net m4 [dict get $spine_x $net] [tcl::mathfunc::min {*}$attach($net)]
    }
}

# OUTPUT
write_block
quit -noprompt
