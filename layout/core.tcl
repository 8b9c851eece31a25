# DEVICE SIZES (from cells/core.spice, width and length in um)
# A device is {width length fingers}. Fingers are kept at 15 um or less, so every part of a
# diffusion lies within the 20 um that LU.a and LU.b allow from the tie above its row.
array set size {
    MD          {120 0.5 8}
    MC          {240 1 16}
    MNC         {60 1 4}
    MNC2        {60 1 4}
    MN_unit     {12 1 1}
    MNB_unit    {12 1 1}
    SB          {8 0.45 1}
    inv_p       {4 0.4 1}
    inv_n       {2 0.45 1}
    late_p      {1 0.8 1}
    late_n      {0.5 0.9 1}
    sin_n       {10 0.45 1}
    sin_p       {20 0.4 2}
    sin_dummy_n {5 0.45 1}
    sin_dummy_p {10 0.4 1}
    saz_n       {2 0.45 1}
    saz_p       {8 0.4 1}
    saz_dummy_n {1 0.45 1}
    saz_dummy_p {4 0.4 1}
    sfb_n       {4 0.45 1}
    sfb_p       {8 0.4 1}
    sfb_dummy_n {2 0.45 1}
    sfb_dummy_p {4 0.4 1}
    sout_n      {4 0.45 1}
    sout_p      {16 0.4 2}
    sout_dummy_n {2 0.45 1}
    sout_dummy_p {8 0.4 1}
    reset_p     {0.3 0.4 1}
    down_p      {1 0.4 1}
    down_n      {1 0.45 1}
    driver_p    {1 0.13 1}
    driver_n    {0.5 0.13 1}
    nand_p      {1 0.13 1}
    nand_n      {1 0.13 1}
    nor_p       {2 0.13 1}
    nor_n       {0.5 0.13 1}
}
# The generator puts the poly contact of a 0.3 um diffusion too near its source and drain contacts.
# SAZ gets no Metal2 along its source and drain, only a via at their top, because the two strips
# side by side couple g to az (and so to o) by about 1 fF.
array set extra {
    reset_p {gate_to_polycont 0.3}
    saz_n {viasrc 0 viadrn 0}
    saz_p {viasrc 0 viadrn 0}
}
set mn_units 5
set mnb_units 25
set plate_size 20.8            ;# CS and CG plates
set cap_x 0.0                  ;# centre of the trim array
set series_x 23.0              ;# series pairs, either side of the centre
set cs_plates 4
set cg_plates 6
set trim_unit 1.15             ;# MIM.a and MIM.f allow 1.14 um, 1.30 um2

# PITCHES AND SPACINGS (um)
set track_pitch 0.6            ;# M3 tracks in a channel
set spine_pitch 0.5            ;# M4 spines
set unit_pitch 3.3             ;# trim array, 1.64 um of TopMetal1 between the row strips
set ring_gap 1.0               ;# extra space between the dummy ring and the inner units
set plate_pitch 23.2           ;# CS and CG plates, 1.64 um of TopMetal1 between their covers
set column_track_pitch 0.45    ;# M4 under a trim column
set bus_pitch 1.0              ;# M3 buses under the trim array

# SETUP
drc off
snap internal
cellname create core
load core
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
    load core
    # Magic names a generated cell by a short hash of its parameter values, which two of the
    # sizes here share, so each cell is renamed before the next one is made.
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
# tracks. Gates are contacted at the bottom only, so the source-drain M2 risers never pass a
# gate contact, and the devices of a row are aligned at the top, so that the risers of a drain
# and its source run side by side only from there. M4 spines join the channels of one net.
set row_left -30.0
set pins {}

proc mos {row name kind sizename drain gate source} {
    global size extra rows cursor pins
    lassign $size($sizename) width length fingers
    set generator sg13g2::sg13_$kind
    set finger [expr {double($width) / $fingers}]
    if {$finger > [dict get $rows($row) tallest] + 0.001} { error "$name has fingers taller than row $row allows" }
    set parameters [list w $finger l $length nf $fingers m 1 guard 0 topc 0 botc 1 viagate 0]
    if {[info exists extra($sizename)]} { set parameters [dict merge $parameters $extra($sizename)] }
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
        if {[dict exists $parameters viasrc] && [dict get $parameters viasrc] == 0} {
            via via1 $column_x [expr {$top - 0.12}]
            lappend pins [list $row sd $net $column_x [expr {$top - 0.12}]]
        } else {
            lappend pins [list $row sd $net $column_x $top]
        }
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
    set gap [expr {[string match *hv* $kind] ? 1.5 : 0.8}]
    set cursor($row) [expr {$x + $half + $gap}]
}

# ROW CONTENTS
# Each row: its kind, the tie and its net, the tallest finger, and the tracks of both channels from
# the bottom up ("-" leaves a track empty). Bias lines keep an empty track from anything that
# switches, and g runs where no riser of another net crosses it and no net that follows the output
# level runs beside it.
set row_order {out_n out_p switch_n switch_p logic_n logic_p}
set row_spec {
    out_n {tie p supply vss tallest 15
           gate_tracks {ph_b - vcn2 - vcn - vbn - vbnb}
           sd_tracks {o - z - y boost - vss}}
    out_p {tie n supply vdd tallest 15
           gate_tracks {g - vcp}
           sd_tracks {vdd x o}}
    switch_n {tie p supply vss tallest 10
           gate_tracks {ph_s ph_s_n ph_az ph_az_n ph_f ph_f_n ph_f_late ph_f_late_n}
           sd_tracks {o az in s fb out ph_s_n ph_az_n ph_f_n ph_f_late ph_f_late_n sample_n vss g}}
    switch_p {tie n supply vdd tallest 10
           gate_tracks {ph_s ph_s_n ph_az ph_az_n ph_f ph_f_n ph_f_late ph_f_late_n}
           sd_tracks {o az in s fb out ph_s_n ph_az_n ph_f_n ph_f_late ph_f_late_n vdd g}}
    logic_n {tie p supply vss tallest 1
           gate_tracks {trim0 trim1 trim2 trim3 trim4 sample_n done bit0_n bit1_n bit2_n bit3_n bit4_n}
           sd_tracks {vss bit0_n bit1_n bit2_n bit3_n bit4_n bit0_stack bit1_stack bit2_stack bit3_stack
                      bit4_stack plate0 plate1 plate2 plate3 plate4 plate_offset plate_half}}
    logic_p {tie n supply vddl tallest 2
           gate_tracks {trim0 trim1 trim2 trim3 trim4 sample_n done bit0_n bit1_n bit2_n bit3_n bit4_n
                        ph_s ph_az_n}
           sd_tracks {vddl bit0_n bit1_n bit2_n bit3_n bit4_n plate0 plate1 plate2 plate3 plate4
                      plate_offset half_stack plate_half sample_n - offset_mid half_mid}}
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

# OUTPUT STAGE
# MNC2, MNC and MC stand at the left end, next to the o spine. The MN and MNB units alternate so
# that both mirrors see the same gradient.
mos out_n MNC2 hv_nmos MNC2 o vcn2 z
set after_cascode $cursor(out_n)
mos out_n MNC hv_nmos MNC z vcn y
set pattern {B B N B B B B B N B B B B B N B B B B B B N B B B B B N B B}
set n_index 0
set b_index 0
foreach unit $pattern {
    if {$unit eq "N"} {
        mos out_n MN_$n_index hv_nmos MN_unit y vbn vss
        incr n_index
    } else {
        mos out_n MNB_$b_index hv_nmos MNB_unit boost vbnb vss
        incr b_index
    }
}
if {$n_index != $mn_units || $b_index != $mnb_units} { error "mirror pattern does not give MN and MNB" }
mos out_n SB hv_nmos SB y ph_b boost

mos out_p MC hv_pmos MC o vcp x
set after_mc $cursor(out_p)
mos out_p MD hv_pmos MD x g vdd

# SWITCHES, PHASE INVERTERS AND DELAY
# SOUT stands at the left end, next to the o spine, and SAZ at the right end, beside the phase
# inverters and nearest the g spine, away from the switches whose nodes follow the output level.
mos switch_n sout_dummy_na hv_nmos sout_dummy_n o ph_f_n o
mos switch_n sout_n hv_nmos sout_n o ph_f out
mos switch_n sout_dummy_nb hv_nmos sout_dummy_n out ph_f_n out
mos switch_n sfb_dummy_nb hv_nmos sfb_dummy_n s ph_f_late_n s
mos switch_n sfb_n hv_nmos sfb_n fb ph_f_late s
mos switch_n sfb_dummy_na hv_nmos sfb_dummy_n fb ph_f_late_n fb
mos switch_n sin_dummy_na hv_nmos sin_dummy_n in ph_s_n in
mos switch_n sin_n hv_nmos sin_n in ph_s s
mos switch_n sin_dummy_nb hv_nmos sin_dummy_n s ph_s_n s
mos switch_n ph_s_inv_n hv_nmos inv_n ph_s_n ph_s vss
mos switch_n ph_az_inv_n hv_nmos inv_n ph_az_n ph_az vss
mos switch_n ph_f_inv_n hv_nmos inv_n ph_f_n ph_f vss
mos switch_n late_n hv_nmos late_n ph_f_late ph_f_n vss
mos switch_n late_inv_n hv_nmos late_n ph_f_late_n ph_f_late vss
mos switch_n down_n hv_nmos down_n sample_n ph_s vss
mos switch_n saz_dummy_na hv_nmos saz_dummy_n g ph_az_n g
mos switch_n saz_n hv_nmos saz_n g ph_az az
mos switch_n saz_dummy_nb hv_nmos saz_dummy_n az ph_az_n az

mos switch_p sout_dummy_pa hv_pmos sout_dummy_p o ph_f o
mos switch_p sout_p hv_pmos sout_p o ph_f_n out
mos switch_p sout_dummy_pb hv_pmos sout_dummy_p out ph_f out
mos switch_p sfb_dummy_pb hv_pmos sfb_dummy_p s ph_f_late s
mos switch_p sfb_p hv_pmos sfb_p fb ph_f_late_n s
mos switch_p sfb_dummy_pa hv_pmos sfb_dummy_p fb ph_f_late fb
mos switch_p sin_dummy_pa hv_pmos sin_dummy_p in ph_s in
mos switch_p sin_p hv_pmos sin_p in ph_s_n s
mos switch_p sin_dummy_pb hv_pmos sin_dummy_p s ph_s s
mos switch_p ph_s_inv_p hv_pmos inv_p ph_s_n ph_s vdd
mos switch_p ph_az_inv_p hv_pmos inv_p ph_az_n ph_az vdd
mos switch_p ph_f_inv_p hv_pmos inv_p ph_f_n ph_f vdd
mos switch_p late_p hv_pmos late_p ph_f_late ph_f_n vdd
mos switch_p late_inv_p hv_pmos late_p ph_f_late_n ph_f_late vdd
mos switch_p saz_dummy_pa hv_pmos saz_dummy_p g ph_az g
mos switch_p saz_p hv_pmos saz_p g ph_az_n az
mos switch_p saz_dummy_pb hv_pmos saz_dummy_p az ph_az az

# PLATE DRIVERS, LEVEL-DOWN AND MIDPOINT RESETS
# The offset half reset stands first, under its series pair at the left end of the row
mos logic_p reset_offset hv_pmos reset_p offset_mid ph_az_n vddl
set cursor(logic_p) [expr {$cursor(logic_p) + 1.0}]
foreach bit {0 1 2 3 4} {
    mos logic_n bit${bit}_nand_na lv_nmos nand_n bit${bit}_n trim$bit bit${bit}_stack
    mos logic_n bit${bit}_nand_nb lv_nmos nand_n bit${bit}_stack sample_n vss
    mos logic_n bit${bit}_inv_n lv_nmos driver_n plate$bit bit${bit}_n vss
    mos logic_p bit${bit}_nand_pa lv_pmos nand_p bit${bit}_n trim$bit vddl
    mos logic_p bit${bit}_nand_pb lv_pmos nand_p bit${bit}_n sample_n vddl
    mos logic_p bit${bit}_inv_p lv_pmos driver_p plate$bit bit${bit}_n vddl
}
mos logic_n offset_n lv_nmos driver_n plate_offset sample_n vss
mos logic_n half_nor_na lv_nmos nor_n plate_half done vss
mos logic_n half_nor_nb lv_nmos nor_n plate_half sample_n vss
mos logic_p offset_p lv_pmos driver_p plate_offset sample_n vddl
mos logic_p half_nor_pa lv_pmos nor_p half_stack done vddl
mos logic_p half_nor_pb lv_pmos nor_p plate_half sample_n half_stack
# The hv PMOS on vddl share the lv well, one thick-oxide spacing away
set cursor(logic_p) [expr {$cursor(logic_p) + 1.0}]
mos logic_p down_p hv_pmos down_p sample_n ph_s vddl
# The half step reset stands under its series pair, at the right end of the row
set cursor(logic_p) [expr {max($cursor(logic_p), $cap_x + $series_x - 1.0)}]
mos logic_p reset_half hv_pmos reset_p half_mid ph_az_n vddl

# TIES AND WELLS
foreach row $row_order {
    set info $rows($row)
    set left [expr {$row_left - 0.6}]
    set right [expr {$cursor($row) + 0.3}]
    set bottom [dict get $info tie_bottom]
    set top [dict get $info tie_top]
    if {[dict get $info tie] eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    if {[string match *logic* $row]} { set prefix "" } else { set prefix hv }
    rect ${prefix}$diffusion $left $bottom $right $top
    rect ${prefix}$contact [expr {$left + 0.07}] [expr {$bottom + 0.07}] [expr {$right - 0.07}] [expr {$top - 0.07}]
    rect m1 $left $bottom $right $top
    if {[dict get $info tie] eq "n"} {
        rect nwell [expr {$left - 0.7}] [expr {[dict get $info base] - 1.0}] [expr {$right + 0.7}] [expr {$top + 0.7}]
    }
    # tie to its supply track
    set supply [dict get $info supply]
    set tie_x [expr {$row_left - 0.3}]
    set tie_y [expr {($bottom + $top) / 2.0}]
    lappend pins [list $row tie $supply $tie_x $tie_y]
}

# SPINES
# One M4 spine per net that leaves its channel or is a port; those of the capacitor nets come
# down from the capacitor block, the rest stand in a field left of the rows.
set field_nets {in out fb vss o vdd vddl ph_s ph_az ph_f trim0 trim1 trim2 trim3 trim4 done
    vbn vbnb ph_s_n ph_az_n ph_f_n ph_f_late ph_f_late_n sample_n bit0_n bit1_n bit2_n bit3_n bit4_n}
set spine_x [dict create]
set k 0
foreach net $field_nets {
    dict set spine_x $net [list [expr {$row_left - 2.0 - $k * $spine_pitch}]]
    incr k
}

# ph_b, vcn2, vcn, vcp and az take their spines beside their devices, so that their tracks stay
# short. vcn2 and vcn share the gap between MNC2 and MNC, because a vcn spine after MNC would
# stand within 0.45 um of the plate0 spine.
dict set spine_x ph_b [list [expr {$cursor(out_n) - 0.75}]]
dict set spine_x vcn2 [list [expr {$after_cascode - 0.75 - $spine_pitch / 2.0}]]
dict set spine_x vcn [list [expr {$after_cascode - 0.75 + $spine_pitch / 2.0}]]
dict set spine_x vcp [list [expr {$after_mc - 0.75}]]
dict set spine_x az [list [expr {max($cursor(switch_n), $cursor(switch_p)) - 0.75}]]

# CAPACITOR BLOCK GEOMETRY (centre of the trim array at cap_x, cap_y)
set columns 10
set unit_rows 8
set array_half_x [expr {$columns / 2.0 * $unit_pitch - ($unit_pitch - $trim_unit) / 2.0 + 0.6 + $ring_gap}]
set array_half_y [expr {$unit_rows / 2.0 * $unit_pitch - ($unit_pitch - $trim_unit) / 2.0 + 0.6 + $ring_gap}]
set plate_m5 [expr {$plate_size + 1.2}]
set cs_x [expr {$array_half_x + 2.0 + $plate_m5 / 2.0}]
set cg_x [expr {$cs_x + $plate_pitch}]
set cap_y [expr {$transistor_top + 3.0 + $plate_pitch + $plate_m5 / 2.0}]

# Plate spines drop from the buses 2 um apart, so that the series midpoints and the half step
# plate couple little to their neighbours. g comes down between CS and CG, away from all of them.
set plate_spines {plate_offset -12.95 plate0 -14.95 plate1 -16.95
                  plate_half 12.95 plate2 14.95 plate3 16.95 plate4 18.95
                  offset_mid -25.05 half_mid 25.05}
foreach {net offset} $plate_spines {
    dict set spine_x $net [list [expr {$cap_x + $offset}]]
}
dict set spine_x g [list [expr {$cap_x + $cs_x + $plate_m5 / 2.0 + 0.6}]]
dict set spine_x s [list [expr {$cap_x - $cs_x}] [expr {$cap_x + $cs_x}]]
dict lappend spine_x vdd [expr {$cap_x - $cg_x}] [expr {$cap_x + $cg_x}]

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
# Risers on M2 from each pin to its track, M3 tracks spanning their pins and spines, via3 to the spine
array set span {}
array set spine_low {}
array set spine_high {}
foreach pin $pins {
    lassign $pin row kind net x y
    set tracks [dict get $rows($row) tracks]
    set channel [expr {$kind eq "gate" ? "gate" : "sd"}]
    if {![dict exists $tracks $channel $net]} { error "no $channel track for $net in row $row" }
    set track [dict get $tracks $channel $net]
    if {$kind eq "tie"} {
        via via1 $x $y
    }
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
        foreach x [dict get $spine_x $net] {
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            via via3 $x $track
            if {![info exists spine_low($net,$x)] || $track < $spine_low($net,$x)} { set spine_low($net,$x) $track }
            if {![info exists spine_high($net,$x)] || $track > $spine_high($net,$x)} { set spine_high($net,$x) $track }
        }
    }
    # a track with one pin still needs the M3.d area
    set high [expr {max($high, $low + 0.5)}]
    wire m3 $low $track $high $track
}

# TRIM ARRAY
# Inner units by row (top row first), point-symmetric about the centre except bit 0, which pairs
# with one offset unit. A ring of dummy units surrounds them, and every dummy has both plates on
# g. Two inner dummies (D) fill the grid in opposite corners, joined to the ring on Metal5, with
# offset units beside them. A bottom plate on g adds to its neighbours' trim weight, even across
# the ring gap, so the places along the ring are shared out in proportion to each bit's size.
set unit_map {
    {4 O 2 O 4 3 O D}
    {1 O 4 3 4 4 4 O}
    {3 3 4 0 O O 2 4}
    {4 2 O O O 4 3 3}
    {O 4 4 4 3 4 O 1}
    {D O 3 4 O 2 O 4}
}
set unit_net {4 plate4 3 plate3 2 plate2 1 plate1 0 plate0 O plate_offset D g}
set unit_count {4 16 3 8 2 4 1 2 0 1 O 15 D 2}
set bus_order {plate4 plate3 plate2 plate1 plate0 plate_offset}

# The generator clamps a cap_cmim to wmin and lmin, and with its default 0.2 um inset of the
# MIM contact a 1.15 um plate gets no Vmim at all, so both are passed.
set unit_cell [device_cell sg13g2::cap_cmim [list w $trim_unit l $trim_unit wmin $trim_unit lmin $trim_unit cap_surround 0]]
set unit_parameters [cellname list property $unit_cell parameters]
foreach dimension {w l} {
    if {abs([dict get $unit_parameters $dimension] - $trim_unit) > 0.001} {
        error "trim unit drawn with $dimension = [dict get $unit_parameters $dimension], not $trim_unit"
    }
}

# The dummy ring stands ring_gap farther out. Its bottom plates are g, and at the plain pitch
# their sidewall coupling gave the units along the edge 0.2 fF more to g than those inside.
proc ring_offset {index last} {
    global ring_gap
    if {$index == 0} { return [expr {-$ring_gap}] }
    if {$index == $last} { return $ring_gap }
    return 0.0
}
proc unit_x {i} {
    global cap_x unit_pitch columns
    return [expr {$cap_x + ($i - ($columns - 1) / 2.0) * $unit_pitch + [ring_offset $i [expr {$columns - 1}]]}]
}
proc unit_y {j} {
    global cap_y unit_pitch unit_rows
    return [expr {$cap_y + ($j - ($unit_rows - 1) / 2.0) * $unit_pitch + [ring_offset $j [expr {$unit_rows - 1}]]}]
}

array set counted {}
set column_nets {}
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $unit_rows} {incr j} {
        set x [unit_x $i]
        set y [unit_y $j]
        put $unit_cell unit_${i}_$j $x $y
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $unit_rows - 1} { continue }
        set symbol [lindex $unit_map [expr {$unit_rows - 2 - $j}] [expr {$i - 1}]]
        incr counted($symbol)
        if {$symbol eq "D"} {
            set corner_i [expr {$i < $columns / 2 ? 0 : $columns - 1}]
            set corner_j [expr {$j < $unit_rows / 2 ? 0 : $unit_rows - 1}]
            set reach [expr {$trim_unit / 2.0 + 0.6}]
            rect m5 [expr {min($x, [unit_x $corner_i]) - $reach}] [expr {min($y, [unit_y $corner_j]) - $reach}] \
                [expr {max($x, [unit_x $corner_i]) + $reach}] [expr {max($y, [unit_y $corner_j]) + $reach}]
            continue
        }
        dict lappend column_nets $i [dict get $unit_net $symbol] $y
    }
}
dict for {symbol count} $unit_count {
    if {$counted($symbol) != $count} { error "trim map holds $counted($symbol) units of $symbol, not $count" }
}

# Drawn size of a capacitor: its MIM plate with 0.6 um of Metal5 on each side
proc check_size {instance width {height ""}} {
    if {$height eq ""} { set height $width }
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    select clear
    foreach {name drawn plate} [list width [expr {$x2 - $x1 - 1.2}] $width height [expr {$y2 - $y1 - 1.2}] $height] {
        if {abs($drawn - $plate) > 0.001} { error "$instance drawn with a plate $name of $drawn um, not $plate" }
    }
}
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $unit_rows} {incr j} { check_size unit_${i}_$j $trim_unit }
}

# Top plates on one TopMetal1 strip a row, joined over the ring's side columns. A sheet over the
# whole array put TopMetal1 over every bottom plate's margin and gave each unit about 0.5 fF more
# to g, so the step came out 22% above the design value.
set sheet_x1 [expr {$cap_x - $array_half_x}]
set sheet_x2 [expr {$cap_x + $array_half_x}]
set sheet_y1 [expr {$cap_y - $array_half_y}]
set sheet_y2 [expr {$cap_y + $array_half_y}]
for {set j 0} {$j < $unit_rows} {incr j} {
    rect m6 [expr {[unit_x 0] - 0.82}] [expr {[unit_y $j] - 0.82}] [expr {[unit_x [expr {$columns - 1}]] + 0.82}] \
        [expr {[unit_y $j] + 0.82}]
}
foreach i [list 0 [expr {$columns - 1}]] {
    rect m6 [expr {[unit_x $i] - 0.82}] [expr {[unit_y 0] - 0.82}] [expr {[unit_x $i] + 0.82}] \
        [expr {[unit_y [expr {$unit_rows - 1}]] + 0.82}]
}

# Dummy ring: bottom plates joined on Metal5 and tied up to the sheet
set ring_half [expr {$trim_unit / 2.0 + 0.6}]
foreach j [list 0 [expr {$unit_rows - 1}]] {
    rect m5 $sheet_x1 [expr {[unit_y $j] - $ring_half}] $sheet_x2 [expr {[unit_y $j] + $ring_half}]
}
foreach i [list 0 [expr {$columns - 1}]] {
    rect m5 [expr {[unit_x $i] - $ring_half}] $sheet_y1 [expr {[unit_x $i] + $ring_half}] $sheet_y2
}
foreach {x y} [list $cap_x [unit_y 0] $cap_x [unit_y 7] [unit_x 0] $cap_y [unit_x 9] $cap_y] {
    square via5 $x $y 0.31
}

# Bottom plates down to M4 tracks under each column, then to M3 buses below the array
array set bus_span {}
set bus_top [expr {$sheet_y1 - 1.0}]
dict for {i entries} $column_nets {
    set nets {}
    foreach {net y} $entries { if {$net ni $nets} { lappend nets $net } }
    set nets [lmap net $bus_order { expr {$net in $nets ? $net : [continue]} }]
    if {[llength $nets] > 5} { error "column $i needs more than five tracks" }
    set k 0
    foreach net $nets {
        set track_x [expr {[unit_x $i] + ($k - ([llength $nets] - 1) / 2.0) * $column_track_pitch}]
        set bus_y [expr {$bus_top - [lsearch $bus_order $net] * $bus_pitch}]
        set highest $bus_y
        foreach {unit_net_name y} $entries {
            if {$unit_net_name ne $net} { continue }
            via via4 $track_x $y
            set highest [expr {max($highest, $y)}]
        }
        wire m4 $track_x $highest $track_x $bus_y
        via via3 $track_x $bus_y
        lappend bus_span($net) $track_x
        incr k
    }
}
array set cap_attach {}
foreach net $bus_order {
    set bus_y [expr {$bus_top - [lsearch $bus_order $net] * $bus_pitch}]
    set x [lindex [dict get $spine_x $net] 0]
    set xs [concat $bus_span($net) $x]
    wire m3 [tcl::mathfunc::min {*}$xs] $bus_y [tcl::mathfunc::max {*}$xs] $bus_y
    via via3 $x $bus_y
    set cap_attach($net,$x) $bus_y
}

# SERIES PAIRS
# The offset half and the half step are each two units in series. Their midpoints must carry as
# little else as possible, since every femtofarad there shrinks the half unit, so each pair stands
# on its own below a CS column, right above its reset PMOS. The upper unit has its top plate on
# g, tied up to the CS cover. The lower unit has its top plate on a TopMetal1 island, joined to the
# upper unit's bottom plate by a Metal5 link on the outer side, where the midpoint drops to its
# reset. The lower unit's bottom plate goes over on M3 to its plate spine.
set plate_half_m5 [expr {$plate_m5 / 2.0}]
set cover [expr {$plate_size / 2.0 + 0.3}]
set upper_y [expr {$cap_y - $plate_pitch / 2.0 - $plate_half_m5 - 2.4}]
# The half step's lower capacitor is two units tall. With one unit its midpoint's own 3 fF left
# the half step at a third of a step on the extracted core.
set half_lower [expr {2 * $trim_unit}]
set half_lower_cell [device_cell sg13g2::cap_cmim [list w $trim_unit l $half_lower wmin $trim_unit lmin $trim_unit cap_surround 0]]
foreach {side upper lower mid plate lower_cell lower_plate} [list \
        -1 offset_top offset_bottom offset_mid plate_offset $unit_cell $trim_unit \
        1 half_top half_bottom half_mid plate_half $half_lower_cell $half_lower] {
    set x [expr {$cap_x + $side * $series_x}]
    set lower_y [expr {$upper_y - 3.5 - ($lower_plate - $trim_unit) / 2.0}]
    set island [expr {$lower_plate / 2.0 + 0.245}]
    set link_x [expr {$x + $side * 2.05}]
    if {abs([lindex [dict get $spine_x $mid] 0] - $link_x) > 0.001} { error "$mid spine is not under its link" }
    put $unit_cell $upper $x $upper_y
    put $lower_cell $lower $x $lower_y
    check_size $upper $trim_unit
    check_size $lower $trim_unit $lower_plate

    # upper top plate to the CS cover above
    rect m6 [expr {$x - 0.82}] [expr {$upper_y - 0.82}] [expr {$x + 0.82}] \
        [expr {$cap_y - $plate_pitch / 2.0 - $cover + 0.5}]

    # midpoint: link, TopVia1 under the island, via4 down to the reset spine
    rect m5 [expr {min($x, $link_x - 0.35)}] [expr {$upper_y - 0.5}] [expr {max($x, $link_x + 0.35)}] [expr {$upper_y + 0.5}]
    rect m5 [expr {$link_x - 0.35}] [expr {$lower_y - 0.4}] [expr {$link_x + 0.35}] [expr {$upper_y + 0.5}]
    square via5 $link_x $lower_y 0.31
    # TopMetal1 encloses TopVia1 by 0.42 um (TV1.d)
    rect m6 [expr {min($x - 0.82, $link_x - 0.63)}] [expr {$lower_y - $island}] \
        [expr {max($x + 0.82, $link_x + 0.63)}] [expr {$lower_y + $island}]
    set drop_y [expr {$lower_y + 1.7}]
    via via4 $link_x $drop_y
    set cap_attach($mid,$link_x) $drop_y

    # lower bottom plate to its plate spine
    set plate_x [lindex [dict get $spine_x $plate] 0]
    via via4 $x $lower_y
    via via3 $x $lower_y
    square m4 $x $lower_y 0.22
    wire m3 $x $lower_y $plate_x $lower_y
    via via3 $plate_x $lower_y
    if {![info exists cap_attach($plate,$plate_x)]} { set cap_attach($plate,$plate_x) $lower_y }
}

# SAMPLING AND FEEDBACK PLATES
# CS (bottom plates on s) in the columns beside the array, CG (bottom plates on vdd) outside them
set plate_cell [device_cell sg13g2::cap_cmim [list w $plate_size l $plate_size]]
set cs_ys [list [expr {$cap_y - $plate_pitch / 2.0}] [expr {$cap_y + $plate_pitch / 2.0}]]
set cg_ys [list [expr {$cap_y - $plate_pitch}] $cap_y [expr {$cap_y + $plate_pitch}]]
# One column of plates with its Metal5 and TopMetal1 spines, joined to its net's spine at the bottom
proc plate_column {prefix net x ys} {
    global plate_cell cover plate_half_m5 cap_attach placed
    foreach y $ys {
        put $plate_cell ${prefix}_$placed($prefix) $x $y
        square m6 $x $y $cover
        incr placed($prefix)
    }
    rect m5 [expr {$x - 5.0}] [lindex $ys 0] [expr {$x + 5.0}] [lindex $ys end]
    rect m6 [expr {$x - 2.0}] [lindex $ys 0] [expr {$x + 2.0}] [lindex $ys end]
    set attach [expr {[lindex $ys 0] - $plate_half_m5 + 3.0}]
    via via4 $x $attach
    set cap_attach($net,$x) $attach
}
array set placed {cs 0 cg 0}
foreach side {-1 1} {
    plate_column cs s [expr {$cap_x + $side * $cs_x}] $cs_ys
    plate_column cg vdd [expr {$cap_x + $side * $cg_x}] $cg_ys
}
set placed_cs $placed(cs)
set placed_cg $placed(cg)
if {$placed_cs != $cs_plates || $placed_cg != $cg_plates} { error "plate count differs from CS and CG" }
for {set k 0} {$k < $cs_plates} {incr k} { check_size cs_$k $plate_size }
for {set k 0} {$k < $cg_plates} {incr k} { check_size cg_$k $plate_size }

# g straps from the array's side columns out to CG, and the drop between CS and CG
foreach side {-1 1} {
    set inner [expr {$cap_x + $side * ($array_half_x - $ring_gap - 0.6)}]
    set outer [expr {$cap_x + $side * $cg_x}]
    rect m6 [expr {min($inner, $outer)}] [expr {$cap_y - 2.0}] [expr {max($inner, $outer)}] [expr {$cap_y + 2.0}]
}
set g_x [lindex [dict get $spine_x g] 0]
set g_y [expr {$cap_y - 1.0}]
square m5 $g_x $g_y 0.31
square via5 $g_x $g_y 0.31
via via4 $g_x $g_y
set cap_attach(g,$g_x) $g_y

# SPINES
dict for {net xs} $spine_x {
    foreach x $xs {
        set ys {}
        if {[info exists spine_low($net,$x)]} { lappend ys $spine_low($net,$x) $spine_high($net,$x) }
        if {[info exists cap_attach($net,$x)]} { lappend ys $cap_attach($net,$x) }
        if {[llength $ys] < 2} { error "spine of $net at $x reaches nothing" }
        set low [tcl::mathfunc::min {*}$ys]
        set high [expr {max([tcl::mathfunc::max {*}$ys], $low + 0.5)}]
        wire m4 $x $low $x $high
    }
}

# PORTS
set ports {vdd vddl vss in out fb o az g ph_s ph_az ph_f ph_b trim0 trim1 trim2 trim3 trim4 done vbn vbnb vcn vcp vcn2}
set index 1
foreach net $ports {
    set x [lindex [dict get $spine_x $net] 0]
    if {[info exists spine_low($net,$x)]} { set y $spine_low($net,$x) } else { set y $cap_attach($net,$x) }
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
puts [format "core: %.2f x %.2f um" [expr {[lindex $bbox 2] - [lindex $bbox 0]}] \
    [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
gds write $output
quit -noprompt
