# DEVICE SIZES (from cells/cmp_preamp.spice, width and length in um)
# A device is {width length fingers}. The input pairs, the first stage's diodes and the second
# stage's diodes and cross pair are drawn as units of their device, so that the two sides can be
# interleaved. The tail mirror keeps the 2 um finger of the bias's vbp diode.
array set size {
    pair_unit   {16 0.5 2}
    second_unit {8 1 1}
    tail_unit   {2 2 1}
    tail_half   {16 2 8}
    tail_second {8 2 4}
    first_load  {3 3 1}
    diode_unit  {1.5 3 1}
    cross_unit  {1.38 3 1}
    clamp_out   {1 0.45 1}
    clamp_first {0.5 0.45 1}
    switch_n    {1 0.45 1}
    switch_p    {2 0.4 1}
    switch_dummy {0.5 0.45 1}
    plate_reset {0.5 10 1}
    inv_p       {1 0.4 1}
    inv_n       {0.5 0.45 1}
    hold_pull   {0.5 20 1}
    hold_switch {0.5 0.4 1}
    hold_n      {4 0.45 1}
    gate_p      {2 0.4 1}
    nor_p       {3 0.4 1}
    ramp_p      {1 0.4 1}
    ramp_n      {2 0.45 1}
}
set pair_units 6               ;# a side, 96 um in all
set input_plate 26.0           ;# Ca and Cb plates
set ramp_plate 14.0            ;# XCon
set hold_plate 10.0            ;# XCbp
set ring_width 4.0             ;# dummy strips around the input plates

# PITCHES AND SPACINGS (um)
set track_pitch 0.6            ;# M3 tracks in a channel
set spine_pitch 0.5            ;# M4 spines
set plate_gap 2.4              ;# between MIM plates, 1.8 um of TopMetal1 between their covers
set strap_offset 3.0           ;# TopMetal2 straps, either side of a column's centre
set column_track_offset 1.0    ;# M4 under a column, either side of its centre

# SETUP
drc off
snap internal
cellname create cmp_preamp
load cmp_preamp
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
    load cmp_preamp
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
# bottom up ("-" leaves a track empty). The logic stands in the lowest rows, the plate switches and
# the tail mirror above it, and the gain stages at the top under the input plates, so no net that
# switches runs near ga or gb. The input pairs sit in wells of their own sources. fn and fp keep
# three tracks from outp and outn, since a coupling between them is multiplied by the second
# stage's gain. One track apart they shared 11 fF, and the extracted preamp passed 86% of a step by
# the strobe instead of 88%.
set row_order {logic_n logic_p plate_n plate_p tail load switch first second}
set row_spec {
    logic_n {tie p supply vss tallest 4
             gate_tracks {cmp_az cmp_sel en rel hold sel_b sel_on a_on az_b rel_b az_on}
             sd_tracks {vss az_b sel_b rel rel_b hold hold_b sel_on sel_off a_on a_off az_stack az_on az_off}}
    logic_p {tie n supply vdd tallest 3
             gate_tracks {cmp_az cmp_sel vss rel hold sel_b sel_on a_on az_b hold_b rel_b az_on}
             sd_tracks {vdd az_b sel_b rel rel_b hold_set hold hold_b sel_stack sel_on sel_off a_stack a_stack2 a_on
                        a_off az_source az_on az_off}}
    plate_n {tie p supply vss tallest 1
             gate_tracks {a_on rel_b sel_on hold}
             sd_tracks {vss in pa pb out}}
    plate_p {tie n supply vdd tallest 2
             gate_tracks {a_off rel sel_off}
             sd_tracks {vdd in pa pb out}}
    tail    {tie n supply vdd tallest 2
             gate_tracks {vdd vbp}
             sd_tracks {az_source vdd tail1 tail2}}
    load    {tie p supply vss tallest 3
             gate_tracks {hold - outp - - fn vss fp - - outn}
             sd_tracks {outp - - fn vss fp - - outn -}}
    switch  {tie p supply vss tallest 1
             gate_tracks {- - - az_off - az_on}
             sd_tracks {azn - ga gb - azp vss}}
    first   {tie n supply tail1 tallest 8
             gate_tracks {- ga tail1 gb -}
             sd_tracks {fn tail1 fp}}
    second  {tie n supply tail2 tallest 8
             gate_tracks {fn tail2 fp}
             sd_tracks {outp tail2 outn}}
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

# PHASE INVERTERS, RELEASE AND SWITCH DRIVERS
mos logic_n XMazn hv_nmos inv_n az_b cmp_az vss
mos logic_n XMseln hv_nmos inv_n sel_b cmp_sel vss
mos logic_n XMrn hv_nmos hold_n rel en vss
mos logic_n XMrbn hv_nmos inv_n rel_b rel vss
mos logic_n XMhn hv_nmos hold_n hold en vss
mos logic_n XMhbn hv_nmos inv_n hold_b hold vss
mos logic_n XMgate_na hv_nmos inv_n sel_on sel_b vss
mos logic_n XMgate_nb hv_nmos inv_n sel_on hold vss
mos logic_n XMoffn hv_nmos inv_n sel_off sel_on vss
mos logic_n XMnor_na hv_nmos inv_n a_on cmp_sel vss
mos logic_n XMnor_nb hv_nmos inv_n a_on sel_on vss
mos logic_n XMnor_nc hv_nmos inv_n a_on rel vss
mos logic_n XMaoffn hv_nmos inv_n a_off a_on vss
mos logic_n XMonn hv_nmos ramp_n az_on az_b az_stack
mos logic_n XMonh hv_nmos ramp_n az_stack rel_b vss
mos logic_n XMoffazn hv_nmos inv_n az_off az_on vss

mos logic_p XMazp hv_pmos inv_p az_b cmp_az vdd
mos logic_p XMselp hv_pmos inv_p sel_b cmp_sel vdd
mos logic_p XMrp hv_pmos hold_pull rel vss vdd
mos logic_p XMrbp hv_pmos inv_p rel_b rel vdd
mos logic_p XMhs hv_pmos hold_switch hold_set az_b vdd
mos logic_p XMhp hv_pmos hold_pull hold vss hold_set
mos logic_p XMhk hv_pmos hold_pull hold hold_b vdd
mos logic_p XMhbp hv_pmos inv_p hold_b hold vdd
mos logic_p XMgate_pa hv_pmos gate_p sel_stack sel_b vdd
mos logic_p XMgate_pb hv_pmos gate_p sel_on hold sel_stack
mos logic_p XMoffp hv_pmos inv_p sel_off sel_on vdd
mos logic_p XMnor_pa hv_pmos nor_p a_stack cmp_sel vdd
mos logic_p XMnor_pb hv_pmos nor_p a_stack2 sel_on a_stack
mos logic_p XMnor_pc hv_pmos nor_p a_on rel a_stack2
mos logic_p XMaoffp hv_pmos inv_p a_off a_on vdd
mos logic_p XMonp hv_pmos ramp_p az_on az_b az_source
mos logic_p XMonk hv_pmos ramp_p az_on rel_b vdd
mos logic_p XMoffazp hv_pmos inv_p az_off az_on vdd

# PLATE SWITCHES
# The in switches of both plates stand side by side.
mos plate_n XMain hv_nmos switch_n pa a_on in
mos plate_n XMbin hv_nmos switch_n pb rel_b in
mos plate_n XMaon hv_nmos switch_n pa sel_on out
mos plate_n XMaz hv_nmos plate_reset pa hold vss
mos plate_n XMbz hv_nmos plate_reset pb hold vss

mos plate_p XMaip hv_pmos switch_p pa a_off in
mos plate_p XMbip hv_pmos switch_p pb rel in
mos plate_p XMaop hv_pmos switch_p pa sel_off out

# TAIL MIRROR
# The first stage's sixteen units stand either side of the second stage's four, and the auto-zero
# ramp's unit at the end, with a shorted unit closing each end.
mos tail dummy_ta hv_pmos tail_unit vdd vdd vdd
mos tail XMt1_a hv_pmos tail_half tail1 vbp vdd
mos tail XMt2 hv_pmos tail_second tail2 vbp vdd
mos tail XMt1_b hv_pmos tail_half tail1 vbp vdd
mos tail XMons hv_pmos tail_unit az_source vbp vdd
mos tail dummy_tb hv_pmos tail_unit vdd vdd vdd

# CLAMPS AND LOADS
# The clamps stand first, next to the field, so that the hold track stays short. Both stages' loads
# are split in two and placed about one centre (ABBA), the second stage's diodes and cross pair
# interleaved as D1 X1 D2 X2 X2 D2 X1 D1. Shorted units close each group.
mos load XMcfn hv_nmos clamp_first fn hold vss
mos load XMcfp hv_nmos clamp_first fp hold vss
mos load XMcln hv_nmos clamp_out outn hold vss
mos load XMclp hv_nmos clamp_out outp hold vss
mos load dummy_la hv_nmos first_load vss vss vss
foreach {name drain} {XMf1_a fn XMf2_a fp XMf2_b fp XMf1_b fn} {
    mos load $name hv_nmos first_load $drain $drain vss
}
mos load dummy_lb hv_nmos first_load vss vss vss
foreach {name sizename drain gate} {
        XMd1_a diode_unit outn outn XMx1_a cross_unit outn outp XMd2_a diode_unit outp outp
        XMx2_a cross_unit outp outn XMx2_b cross_unit outp outn XMd2_b diode_unit outp outp
        XMx1_b cross_unit outn outp XMd1_b diode_unit outn outn} {
    mos load $name hv_nmos $sizename $drain $gate vss
}
mos load dummy_lc hv_nmos diode_unit vss vss vss

# AUTO-ZERO SWITCHES
# The two sides are mirror images, switch outermost and dummy inside, so that az_on and az_off
# reach ga and gb through equal overlaps and no riser of one side crosses a track of the other.
mos switch XMza hv_nmos switch_n azn az_on ga
mos switch XMda hv_nmos switch_dummy ga az_off ga
set cursor(switch) [expr {$cursor(switch) + 2.0}]
mos switch XMdb hv_nmos switch_dummy gb az_off gb
mos switch XMzb hv_nmos switch_n gb az_on azp

# INPUT PAIRS
# M1 and M2 in one centre with unlike ends (ABBA ABBA BAAB), so that each drain faces a shorted
# end unit once, and M3 and M4 as ABBA
mos first dummy_fa hv_pmos pair_unit tail1 tail1 tail1
foreach unit {1 2 2 1 1 2 2 1 2 1 1 2} {
    if {$unit == 1} { set drain fn; set gate ga } else { set drain fp; set gate gb }
    mos first XM${unit}_[incr count($unit)] hv_pmos pair_unit $drain $gate tail1
}
mos first dummy_fb hv_pmos pair_unit tail1 tail1 tail1
if {$count(1) != $pair_units || $count(2) != $pair_units} { error "input pair units differ from M1 and M2" }

mos second dummy_sa hv_pmos second_unit tail2 tail2 tail2
foreach {name drain gate} {XM3_a outp fn XM4_a outn fp XM4_b outn fp XM3_b outp fn} {
    mos second $name hv_pmos second_unit $drain $gate tail2
}
mos second dummy_sb hv_pmos second_unit tail2 tail2 tail2

# TIES AND WELLS
set rows_right 0.0
foreach row $row_order { set rows_right [expr {max($rows_right, $cursor($row))}] }
foreach row $row_order {
    set info $rows($row)
    set left [expr {$row_left - 0.6}]
    set right [expr {$cursor($row) + 0.3}]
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
# One M4 spine per net that leaves its channel or is a port, in a field left of the rows, from the
# rows outwards ("-" leaves a place empty). The gain path stands nearest the rows as a mirror image
# about ga and gb, so that each net's neighbours are its partner's mirrored. The nets that switch
# stand farthest out.
set field_order {outp - - fn - ga gb - fp - - outn - azn azp - tail1 tail2 - in - pa pb - out - vss vdd vbp
    az_source - rel rel_b hold hold_b az_on az_off sel_on sel_off a_on a_off sel_b az_b cmp_az cmp_sel en}
set spine_x [dict create]
set k 0
foreach net $field_order {
    if {$net ne "-"} { dict set spine_x $net [expr {$row_left - 2.0 - $k * $spine_pitch}] }
    incr k
}
set field_left [expr {$row_left - 2.0 - ($k - 1) * $spine_pitch}]

# CHANNEL WIRING
# Risers on M2 from each pin to its track, M3 tracks spanning their pins and spine, via3 to the spine.
# A net held in one channel needs no spine.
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
set channels {}
foreach key [array names span] { dict lappend channels [lindex $key 2] $key }
dict for {net keys} $channels {
    if {[llength $keys] > 1 && ![dict exists $spine_x $net]} { error "$net needs a spine" }
}

# INPUT PLATES
# Eight plates in two rows, ABBA over BAAB, inside a ring of dummy plates on vss. Top plates (ga,
# gb) are joined by TopMetal2 straps, one per plate, that come down to two TopMetal1 buses below the
# ring, ga's above gb's. A vss line below gb's bus gives both buses the same neighbours, because the
# ring beside ga's bus alone put 7 fF more on ga than on gb. Bottom plates (pa, pb) drop to M4
# tracks under each column and on to M3 buses below those.
set plate_pitch [expr {$input_plate + $plate_gap}]
set cover [expr {$input_plate / 2.0 + 0.3}]
set bus_gap 3.0                ;# between TopMetal1 buses, and from the ring
set pb_bus [expr {$transistor_top + 1.0}]
set pa_bus [expr {$pb_bus + 1.0}]
set ring_bus [expr {$pa_bus + 1.0}]
set shield_bus [expr {$ring_bus + 2.5}]
set gb_bus [expr {$shield_bus + 2.0 + $bus_gap}]
set ga_bus [expr {$gb_bus + 2.0 + $bus_gap}]
set ring_bottom [expr {$ga_bus + 1.0 + $bus_gap + 0.3}]
set rows_y [list [expr {$ring_bottom + $ring_width + $plate_gap + $input_plate / 2.0}]]
lappend rows_y [expr {[lindex $rows_y 0] + $plate_pitch}]
# The ring stands right of the spine field.
set cap_x [expr {max($rows_right / 2.0, 2 * $plate_pitch + $plate_gap / 2.0 + $ring_width + 1.6)}]
set plate_map {{B A A B} {A B B A}}
set columns_x {}
for {set i 0} {$i < 4} {incr i} { lappend columns_x [expr {$cap_x + ($i - 1.5) * $plate_pitch}] }

set plate_cell [device_cell sg13g2::cap_cmim [list w $input_plate l $input_plate]]
array set placed {A 0 B 0}
foreach j {0 1} {
    set y [lindex $rows_y $j]
    for {set i 0} {$i < 4} {incr i} {
        set x [lindex $columns_x $i]
        set side [lindex $plate_map $j $i]
        put $plate_cell XC[string tolower $side][incr placed($side)] $x $y
        square m6 $x $y $cover
        set sign [expr {$side eq "A" ? -1 : 1}]

        # top plate: strap down to its bus
        set strap_x [expr {$x + $sign * $strap_offset}]
        set bus [expr {$side eq "A" ? $ga_bus : $gb_bus}]
        square via6 $strap_x $y 0.95
        rect m7 [expr {$strap_x - 1.0}] [expr {$bus - 1.0}] [expr {$strap_x + 1.0}] [expr {$y + 1.0}]
        square via6 $strap_x $bus 0.95

        # bottom plate: column track down to its bus
        set track_x [expr {$x + $sign * $column_track_offset}]
        set bus [expr {$side eq "A" ? $pa_bus : $pb_bus}]
        via via4 $track_x $y
        wire m4 $track_x $y $track_x $bus
        via via3 $track_x $bus
    }
}
if {$placed(A) != 4 || $placed(B) != 4} { error "input plates differ from Ca1..Ca4 and Cb1..Cb4" }

# Buses of equal length, and the vss line below them
set bus_left [expr {min([dict get $spine_x ga], [dict get $spine_x gb]) - 1.0}]
set bus_right [expr {[lindex $columns_x end] + $strap_offset + 1.0}]
foreach {net bus} [list ga $ga_bus gb $gb_bus vss $shield_bus] {
    if {$net eq "vss"} { set left [expr {[dict get $spine_x vss] - 1.0}] } else { set left $bus_left }
    rect m6 $left [expr {$bus - 1.0}] $bus_right [expr {$bus + 1.0}]
    set spine [dict get $spine_x $net]
    square m5 $spine $bus 0.31
    square via5 $spine $bus 0.31
    via via4 $spine $bus
    lappend attach($net) $bus
}
set track_right [expr {[lindex $columns_x end] + $column_track_offset}]
foreach {net bus} [list pa $pa_bus pb $pb_bus] {
    set spine [dict get $spine_x $net]
    wire m3 $spine $bus $track_right $bus
    via via3 $spine $bus
    lappend attach($net) $bus
}

# Dummy ring: one segment beside every plate edge and a square in each corner, a plate gap away,
# so that every input plate sees the same edges. The generator draws no plate over 30 um, which is
# why the ring is made of segments. Both plates of the ring are joined on Metal5 and TopMetal1
# frames, tied together in the corner gaps.
set ring_offset_x [expr {2 * $plate_pitch - $plate_gap / 2.0 + $plate_gap + $ring_width / 2.0}]
set ring_offset_y [expr {$plate_pitch - $plate_gap / 2.0 + $plate_gap + $ring_width / 2.0}]
set inner_y [expr {([lindex $rows_y 0] + [lindex $rows_y 1]) / 2.0}]
set ring_long [device_cell sg13g2::cap_cmim [list w $input_plate l $ring_width]]
set ring_side [device_cell sg13g2::cap_cmim [list w $ring_width l $input_plate]]
set ring_corner [device_cell sg13g2::cap_cmim [list w $ring_width l $ring_width]]
set index 0
foreach sign {-1 1} {
    foreach x $columns_x {
        put $ring_long ring_[incr index] $x [expr {$inner_y + $sign * $ring_offset_y}]
    }
    foreach y $rows_y {
        put $ring_side ring_[incr index] [expr {$cap_x + $sign * $ring_offset_x}] $y
    }
    foreach sign_y {-1 1} {
        put $ring_corner ring_[incr index] [expr {$cap_x + $sign * $ring_offset_x}] [expr {$inner_y + $sign_y * $ring_offset_y}]
    }
}
foreach {layer margin} {m5 0.6 m6 0.3} {
    set half [expr {$ring_width / 2.0 + $margin}]
    set x1 [expr {$cap_x - $ring_offset_x}]
    set x2 [expr {$cap_x + $ring_offset_x}]
    set y1 [expr {$inner_y - $ring_offset_y}]
    set y2 [expr {$inner_y + $ring_offset_y}]
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}
set corner_gap [expr {2 * $plate_pitch - $plate_gap / 2.0 + $plate_gap / 2.0}]
foreach sign_x {-1 1} {
    foreach sign_y {-1 1} {
        square via5 [expr {$cap_x + $sign_x * $corner_gap}] [expr {$inner_y + $sign_y * $ring_offset_y}] 0.31
    }
}
set ring_x [expr {$cap_x - $corner_gap}]
set ring_y [expr {$inner_y - $ring_offset_y}]
via via4 $ring_x $ring_y
wire m4 $ring_x $ring_y $ring_x $ring_bus
via via3 $ring_x $ring_bus
set vss_x [dict get $spine_x vss]
wire m3 $vss_x $ring_bus $ring_x $ring_bus
via via3 $vss_x $ring_bus
lappend attach(vss) $ring_bus

# RAMP AND TAIL CAPACITORS
# Both stand left of the spine field beside the logic rows. Each top plate leaves downwards on
# TopMetal1 to a Metal5 island, and each plate reaches its spine on a Metal5 strap.
proc drop {x top bottom} {
    rect m6 [expr {$x - 0.82}] $bottom [expr {$x + 0.82}] $top
    rect m6 [expr {$x - 0.82}] [expr {$bottom - 0.63}] [expr {$x + 0.82}] [expr {$bottom + 0.63}]
    square m5 $x $bottom 0.31
    square via5 $x $bottom 0.31
}
proc strap {net x y} {
    global spine_x attach
    set spine [dict get $spine_x $net]
    rect m5 [expr {min($x, $spine) - 0.31}] [expr {$y - 0.31}] [expr {max($x, $spine) + 0.31}] [expr {$y + 0.31}]
    via via4 $spine $y
    lappend attach($net) $y
}
set plate_y 3.0
foreach {name plate top_net bottom_net} [list XCon $ramp_plate az_on vss XCbp $hold_plate vdd vbp] {
    set half [expr {$plate / 2.0 + 0.6}]
    set x [expr {$field_left - 1.5 - $half}]
    set y [expr {$plate_y + 3.0 + $half}]
    put [device_cell sg13g2::cap_cmim [list w $plate l $plate]] $name $x $y
    square m6 $x $y [expr {$plate / 2.0 + 0.3}]
    set island [expr {$plate_y + 1.5}]
    drop $x $y $island
    strap $top_net $x $island
    strap $bottom_net [expr {$x + $half - 0.5}] [expr {$y - $half + 1.0}]
    set plate_y [expr {$y + $half + 1.0}]
}

# SPINE WIRES
foreach net [dict keys $spine_x] {
    if {![info exists attach($net)]} { error "spine of $net reaches nothing" }
    set x [dict get $spine_x $net]
    set low [tcl::mathfunc::min {*}$attach($net)]
    set high [expr {max([tcl::mathfunc::max {*}$attach($net)], $low + 0.5)}]
    wire m4 $x $low $x $high
}

# PORTS AND PROBED NETS
set ports {vdd vss in out cmp_az cmp_sel en vbp outp outn azp azn}
set probed {ga gb pa pb fn fp rel hold hold_b}
set index 1
foreach net [concat $ports $probed] {
    set x [dict get $spine_x $net]
    set y [tcl::mathfunc::min {*}$attach($net)]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c m4
    if {$net in $ports} {
        select area label
        port make $index
        incr index
    }
    select clear
}

# OUTPUT
select top cell
set bbox [box values]
puts [format "cmp_preamp: %.2f x %.2f um" [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
    [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
gds write $output
quit -noprompt
