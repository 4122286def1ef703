set cell_name pumice_latch
cellname rename (UNNAMED) $cell_name
snap internal

# SIZES
set bias_w 16.0
set bias_l 4.0
set tail_units 6
set pair_l 1.0
set sense_w 11.0
set sense_l 0.5
set sense_nf 4                              ;# drawn fingers, two in the schematic
set threshold_w 12.0
set threshold_nf 4
set unit_w 1.0
set unit_l 1.0
set switch_w 1.0
set latch_nw 2.0
set latch_nl 0.15
set latch_pw 1.0
set latch_pl 0.15
set precharge_w 1.0
set precharge_x_w 3.0
set inv_nw 0.42
set inv_pw 0.84
set cbias_w 20.0
set cbias_l 20.0

# THRESHOLD SIDE GATES
set threshold_pair {XP TH_N XN TH_P}        ;# MTHRESHOLD_N drain and gate, then MTHRESHOLD_P
array set unit_side {A {XN TH_P} B {XP TH_N}}

# Channel tracks follow this order. The pairs nest about the tails, so each net of a pair has its
# partner's neighbours.
set order {VSS VDD IBIAS CKI TRIM0 TRIM0_B TRIM1 TRIM1_B TRIM2 TRIM2_B TRIM3 TRIM3_B CAL CAL_B
           TH_P SNS_P LAT_P XP SENSE_TAIL THRESHOLD_TAIL XN LAT_N SNS_N TH_N}

# Metal3 columns right of the devices. VSS is leftmost so that the MIM bottom plate reaches it without
# crossing another column. The input pairs have static neighbours (VDD and TRIM0), because a tail
# beside one threshold column kicked it on every decision and moved the trip point.
set spine_nets {VSS IBIAS CKI SENSE_TAIL THRESHOLD_TAIL VDD TH_P SNS_P SNS_N TH_N TRIM0 TRIM0_B TRIM1
                TRIM1_B TRIM2 TRIM2_B TRIM3 TRIM3_B CAL CAL_B}
set pairs {{SNS_P SNS_N} {TH_P TH_N} {XP XN} {LAT_P LAT_N}}

proc partner {net} {
    global pairs
    foreach pair $pairs {
        if {$net in $pair} { return [lindex $pair [expr {1 - [lsearch -exact $pair $net]}]] }
    }
    return $net
}

proc snap5 {v} { expr {round($v / 0.005) * 0.005} }
proc u {v} { return "[format %.3f [snap5 $v]]um" }

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc swap {net} {
    set map {XP XN XN XP LAT_P LAT_N LAT_N LAT_P SNS_P SNS_N SNS_N SNS_P TH_P TH_N TH_N TH_P}
    if {[dict exists $map $net]} { return [dict get $map $net] }
    return $net
}

# Mirror image of an island, with the nets of each pair exchanged
proc mirror {island} {
    lassign $island kind w l tokens
    set out {}
    foreach token [lreverse $tokens] {
        set parts [split $token /]
        lset parts 0 [swap [lindex $parts 0]]
        lappend out [join $parts /]
    }
    list $kind $w $l $out
}

# DEVICE ISLANDS
# An island is {kind w l tokens}, kind nfet, nfetlvt, pfet, ptap or ntap. A contact token NET/d or NET/u
# routes down or up, NET/s goes to a strap over the row, NET/- is wired by hand. Gates route to the
# row's gate side, and a gate NET/t joins its own trunk at the pad.
proc pitch {l gap} { expr {$l + 2 * $gap + 0.17} }

proc island_width {island gap} {
    lassign $island kind w l tokens
    if {$kind in {ptap ntap}} { return 0.34 }
    set fingers [expr {([llength $tokens] - 1) / 2}]
    expr {$fingers * [pitch $l $gap] + 0.29}
}

set columns {}
set wells {}

proc island {x0 y island row gap gates well} {
    global columns wells
    lassign $island kind w l tokens
    set x1 [expr {$x0 - 0.145}]
    if {$kind in {ptap ntap}} {
        set x1 [expr {$x0 - 0.17}]
        set x2 [expr {$x0 + 0.17}]
        set diffusion [expr {$kind eq "ptap" ? "psd" : "nsd"}]
        set cut [expr {$kind eq "ptap" ? "psc" : "nsc"}]
        rect $diffusion $x1 $y $x2 [expr {$y + $w}]
        rect $cut [expr {$x0 - 0.085}] [expr {$y + 0.12}] [expr {$x0 + 0.085}] [expr {$y + $w - 0.12}]
        set parts [split [lindex $tokens 0] /]
        lappend columns [list $row contact [lindex $parts 0] [lindex $parts 1] $x0 [expr {$y + 0.12}] [expr {$y + $w - 0.12}]]
        lappend wells [list $well $x1 $y $x2 [expr {$y + $w}] $kind]
        return $x2
    }
    array set layers {nfet {ndiff ndc nfet} nfetlvt {ndiff ndc nfetlvt} pfet {pdiff pdc pfet}}
    lassign $layers($kind) diffusion cut fet
    set step [pitch $l $gap]
    set fingers [expr {([llength $tokens] - 1) / 2}]
    set x2 [expr {$x0 + $fingers * $step + 0.145}]
    rect $diffusion $x1 $y $x2 [expr {$y + $w}]
    lappend wells [list $well $x1 $y $x2 [expr {$y + $w}] $kind]
    for {set index 0} {$index < [llength $tokens]} {incr index} {
        set parts [split [lindex $tokens $index] /]
        set net [lindex $parts 0]
        set k [expr {$index / 2}]
        if {$index % 2 == 0} {
            set x [expr {$x0 + $k * $step}]
            rect $cut [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
            lappend columns [list $row contact $net [lindex $parts 1] $x [expr {$y + 0.06}] [expr {$y + $w - 0.06}]]
        } else {
            set x [expr {$x0 + $k * $step + 0.085 + $gap + $l / 2.0}]
            set pad [expr {$gates eq "d" ? $y - 0.45 : $y + $w + 0.45}]
            set half [expr {max($l, 0.27) / 2.0}]
            set bottom [expr {min($y - 0.13, $pad - 0.165)}]
            set top [expr {max($y + $w + 0.13, $pad + 0.165)}]
            rect poly [expr {$x - $l / 2.0}] $bottom [expr {$x + $l / 2.0}] $top
            rect poly [expr {$x - $half}] [expr {$pad - 0.165}] [expr {$x + $half}] [expr {$pad + 0.165}]
            rect $fet [expr {$x - $l / 2.0}] $y [expr {$x + $l / 2.0}] [expr {$y + $w}]
            if {[lindex $parts 1] ne "-"} {
                rect pc [expr {$x - 0.085}] [expr {$pad - 0.085}] [expr {$x + 0.085}] [expr {$pad + 0.085}]
                set route [expr {[lindex $parts 1] eq "t" ? "t" : $gates}]
                lappend columns [list $row gate $net $route $x $pad $pad]
            }
        }
    }
    return $x2
}

# ROWS
# Each row gets its gate and contact tracks in metal2 below and above it. The cursor is the top of
# the last row's upper channel.
set cursor 0.0
set rows {}
set track_pitch 0.45

proc row_nets {islands gates side} {
    set nets {}
    foreach island $islands {
        lassign $island kind w l tokens
        for {set index 0} {$index < [llength $tokens]} {incr index} {
            set parts [split [lindex $tokens $index] /]
            set net [lindex $parts 0]
            if {$kind in {ptap ntap} || $index % 2 == 0} {
                set route [lindex $parts 1]
            } else {
                set route [expr {[lindex $parts 1] eq "t" ? "t" : $gates}]
            }
            if {$route eq $side && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# Pair nets keep an empty track either side, which halves their coupling to the next wire, except
# next to a tail, which both nets of the pair see alike.
proc sequence {nets} {
    global order
    set slots {}
    foreach net $order {
        if {$net ni $nets} continue
        if {[partner $net] ne $net} {
            if {$slots ne {} && [lindex $slots end] ni {GAP SENSE_TAIL THRESHOLD_TAIL}} { lappend slots GAP }
            lappend slots $net GAP
        } elseif {$net in {SENSE_TAIL THRESHOLD_TAIL} && [lindex $slots end] eq "GAP"} {
            lset slots end $net
        } else {
            lappend slots $net
        }
    }
    if {[lindex $slots end] eq "GAP"} { set slots [lrange $slots 0 end-1] }
    return $slots
}

# Places a row and returns its bottom y. The x list gives each island's first contact, or is empty
# for a centred row.
proc row {row islands gates well {xs {}} {extra 0.0} {gap 0.09} {shared {}} {reserve {}}} {
    global cursor rows track_pitch alias
    set below [llength [sequence [row_nets $islands $gates d]]]
    set above [llength [sequence [concat [row_nets $islands $gates u] $reserve]]]
    if {$shared ne {}} {
        set alias($row,d) $shared
        set below 0
    }
    set y [expr {$cursor + $extra}]
    if {$below > 0} { set y [expr {$y + 1.0 + ($below - 1) * $track_pitch + 0.35}] }
    if {$gates eq "d" && $below == 0} { set y [expr {$y + 0.8}] }
    set height 0.0
    foreach island $islands { set height [expr {max($height, [lindex $island 1])}] }
    if {$xs eq {}} {
        set total [expr {-0.3}]
        foreach island $islands { set total [expr {$total + [island_width $island $gap] + 0.3}] }
        set x [expr {-$total / 2.0}]
        foreach island $islands {
            set start [expr {[lindex $island 0] in {ptap ntap} ? $x + 0.17 : $x + 0.145}]
            set x [expr {[island $start $y $island $row $gap $gates $well] + 0.3}]
        }
    } else {
        foreach island $islands start $xs {
            island $start $y $island $row $gap $gates $well
        }
    }
    set top [expr {$y + $height}]
    lappend rows [list $row $y $top]
    if {$above > 0} {
        set cursor [expr {$top + 1.0 + ($above - 1) * $track_pitch + 0.35}]
    } elseif {$gates eq "u"} {
        set cursor [expr {$top + 0.8}]
    } else {
        set cursor $top
    }
    return $y
}

proc dummy {kind w l net} { list $kind $w $l [list $net/u $net $net/u] }

# A pair row holds its fingers in ABBA groups with the sources at the ends, where the dummies
# join on the source contact. Dummies in an isolated p-well are tied to its tail, not to VSS, because
# n+ on VSS in a well that sits at the tail voltage would be a forward-biased diode at the upper
# common modes.
proc pair_row {nf drain_a gate_a drain_b gate_b source w l kind} {
    set tokens [list $source/u $source $source/u]
    for {set group 0} {$group < $nf} {incr group} {
        if {$group % 4 in {0 3}} {
            lappend tokens $gate_a $drain_a/s $gate_a $source/u
        } else {
            lappend tokens $gate_b $drain_b/s $gate_b $source/u
        }
    }
    lappend tokens $source $source/u
    set finger [expr {$w / $nf}]
    list [tap ptap $finger $source] [list $kind $finger $l $tokens] [tap ptap $finger $source]
}

proc tap {kind w net {side u}} { list $kind $w 0 [list $net/$side] }

# CODE INVERTERS
# The inverters sit below the tails, away from the latch, so that the code lines stay off XP, XN and
# the outputs.
set islands [list [tap ntap $inv_pw VDD]]
foreach net {TRIM0 TRIM1 TRIM2 TRIM3 CAL} {
    lappend islands [list pfet $inv_pw 0.15 [list ${net}_B/u $net VDD/u]]
}
lappend islands [tap ntap $inv_pw VDD]
row code_p $islands d nwell_code
set islands [list [tap ptap $inv_nw VSS]]
foreach net {TRIM0 TRIM1 TRIM2 TRIM3 CAL} {
    lappend islands [list nfet $inv_nw 0.15 [list ${net}_B/u $net VSS/u]]
}
lappend islands [tap ptap $inv_nw VSS]
row code_n $islands d sub

# TAIL MIRRORS
# Sense (S) and threshold (T) units share a VSS source in pairs, ST TS ST on one row and TS ST TS on
# the next, so that both tails have the same centroid in x and in y. The 16 um units need a tap
# between pairs for the latch-up rule.
for {set line 0} {$line < 2} {incr line} {
    set islands [list [tap ptap $bias_w VSS] [dummy nfet $bias_w $bias_l VSS]]
    for {set index 0} {$index < $tail_units / 2} {incr index} {
        if {($index + $line) % 2 == 0} {
            set left SENSE_TAIL
            set right THRESHOLD_TAIL
        } else {
            set left THRESHOLD_TAIL
            set right SENSE_TAIL
        }
        if {$index > 0} { lappend islands [tap ptap $bias_w VSS] }
        lappend islands [list nfet $bias_w $bias_l [list $left/u IBIAS VSS/u IBIAS $right/u]]
    }
    lappend islands [dummy nfet $bias_w $bias_l VSS] [tap ptap $bias_w VSS]
    row tail$line $islands d sub
}

# BIAS
row bias [list [tap ptap $bias_w VSS] [dummy nfet $bias_w $bias_l VSS] \
              [list nfet $bias_w $bias_l {IBIAS/u IBIAS VSS/u}] \
              [dummy nfet $bias_w $bias_l VSS] [tap ptap $bias_w VSS]] d sub

# TRIM UNITS
# Four lines of nine places. Lines 0 and 3 hold side A and lines 1 and 2 side B, so each line has one
# drain net, carried on a metal2 strap over the line, and one gate net. A group set at (c, 0) also
# takes (-c, 3), and side B takes (-c, 1) and (c, 2), so every bit's units on either side have the
# array's centroid. Bit 0 has one unit a side and takes the middle of lines 0 and 1, with dummies
# in the middle of lines 2 and 3. Each switch sits beside its unit in the row on the far side of
# the line, its drain straight over the unit's source.
set lines 4
set last 5                                  ;# end dummies, taps beyond
set layout_groups {{-4 3} {-3 2} {-2 3} {-1 1} {1 3} {2 2} {3 3} {4 CAL}}
set places [list [list 0 0 A 0] [list 1 0 B 0] [list 2 0 - DUMMY] [list 3 0 - DUMMY]]
foreach slot $layout_groups {
    lassign $slot column group
    if {$group eq "CAL"} {
        lappend places [list 3 -$column A CAL_MIRROR] [list 0 $column A CAL_IDLE_MIRROR]
        lappend places [list 1 -$column B CAL] [list 2 $column B CAL_IDLE]
    } else {
        lappend places [list 0 $column A $group] [list 3 [expr {-$column}] A $group]
        lappend places [list 1 [expr {-$column}] B $group] [list 2 $column B $group]
    }
}
array set next {A0 0 A1 0 A2 0 A3 0 B0 0 B1 0 B2 0 B3 0}

proc unit_nets {side group} {
    global unit_side next
    switch $group {
        DUMMY { return [list DUMMY THRESHOLD_TAIL THRESHOLD_TAIL THRESHOLD_TAIL] }
    }
    lassign $unit_side($side) drain gate
    switch $group {
        CAL { return [list CAL $drain $gate CAL] }
        CAL_IDLE { return [list CAL_IDLE VDD $gate CAL_B] }
        CAL_MIRROR { return [list CAL_MIRROR $drain $gate VSS] }
        CAL_IDLE_MIRROR { return [list CAL_IDLE_MIRROR VDD $gate VSS] }
    }
    set index $next($side$group)
    incr next($side$group)
    set control [expr {$side eq "A" ? "TRIM$group" : "TRIM${group}_B"}]
    list $side${group}_$index $drain $gate $control
}

set unit_pitch 2.2
set tap_bars {}
set reach_x [expr {$unit_l / 2.0 + 0.175}]
set finger_w $unit_w
set switch_gap 0.29
set sources {}

# Even lines have their switches below and route their units up, odd lines the other way round, so
# the two unit rows of a pair share one channel for the gate lines. The lines of a pair sit a half
# pitch apart, so that the wires of one pass between those of the other.
for {set line 0} {$line < $lines} {incr line} {
    set out [expr {$line % 2 == 0 ? "d" : "u"}]
    set in [expr {$line % 2 == 0 ? "u" : "d"}]
    set offset [expr {($line % 2 - 0.5) * $unit_pitch / 2.0}]
    set units {}
    set unit_xs {}
    set switches {}
    set switch_xs {}
    set placed {}
    set entries {}
    foreach place $places {
        if {[lindex $place 0] == $line} { lappend entries $place }
    }
    foreach column [list -$last $last] { lappend entries [list $line $column - DUMMY] }
    foreach place [lsort -index 1 -integer $entries] {
        lassign $place place_line column side group
        lassign [unit_nets $side $group] unit drain gate control
        set x [expr {$column * $unit_pitch + $offset}]
        if {$unit eq "DUMMY"} {
            set tokens [list THRESHOLD_TAIL/$in THRESHOLD_TAIL THRESHOLD_TAIL/-]
            set switch [list THRESHOLD_TAIL/$out THRESHOLD_TAIL THRESHOLD_TAIL/$out]
            lappend placed [list $unit $x THRESHOLD_TAIL]
        } else {
            set route [expr {$drain in {XP XN} ? "s" : $in}]
            set tokens [list $drain/$route $gate UNIT_$unit/-]
            set switch [list UNIT_$unit/- $control THRESHOLD_TAIL/$out]
            lappend placed [list $unit $x $gate]
        }
        lappend units [list nfetlvt $finger_w $unit_l $tokens]
        lappend unit_xs [expr {$x - $reach_x}]
        lappend switches [list nfet $switch_w 0.15 $switch]
        lappend switch_xs [expr {$x + $reach_x}]
        if {$column < $last} {
            lappend switches [tap ptap $switch_w THRESHOLD_TAIL -]
            lappend switch_xs [expr {$x + $reach_x + 1.5}]
            lappend tap_bars [list $line [expr {$x + $reach_x + 0.9}] [expr {$x + $reach_x + 1.5}]]
        }
    }
    foreach column [list [expr {-$last - 1}] [expr {$last + 1}]] {
        lappend units [tap ptap $finger_w THRESHOLD_TAIL $in]
        lappend unit_xs [expr {$column * $unit_pitch + $offset}]
    }
    set line_units($line) $units
    set line_unit_xs($line) $unit_xs
    set line_switches($line) $switches
    set line_switch_xs($line) $switch_xs
    set line_placed($line) $placed
}

# Lines 1 and 2 share the channel between their switch rows. Their wires interleave because each tap
# is strapped to its switch in the row and sends no wire of its own.
set extra 2.6
set shared {}
for {set line 0} {$line < $lines} {incr line 2} {
    set upper [expr {$line + 1}]
    set reserve [row_nets $line_units($upper) d d]
    set switch_row_y($line) [row switches$line $line_switches($line) d pocket_t $line_switch_xs($line) $extra $switch_gap $shared]
    set unit_y [row units$line $line_units($line) u pocket_t $line_unit_xs($line) 1.0 0.09 {} $reserve]
    foreach unit $line_placed($line) {
        lassign $unit unit_name x gate
        lappend sources [list $unit_name $x $unit_y $switch_row_y($line) 0]
    }
    set unit_y [row units$upper $line_units($upper) d pocket_t $line_unit_xs($upper) 0.0 0.09 units$line,u]
    set reserve {}
    if {$upper + 1 < $lines} { set reserve [row_nets $line_switches([expr {$upper + 1}]) d d] }
    set switch_row_y($upper) [row switches$upper $line_switches($upper) u pocket_t $line_switch_xs($upper) 1.0 $switch_gap {} $reserve]
    foreach unit $line_placed($upper) {
        lassign $unit unit_name x gate
        lappend sources [list $unit_name $x $unit_y $switch_row_y($upper) 1]
    }
    set extra 0.0
    set shared switches$upper,u
}
foreach bar $tap_bars {
    lassign $bar line x1 x2
    rect m1 [expr {$x1 - 0.13}] [expr {$switch_row_y($line) + 0.2}] [expr {$x2 + 0.13}] [expr {$switch_row_y($line) + $switch_w - 0.2}]
}

# THRESHOLD PAIR
lassign $threshold_pair drain_n gate_n drain_p gate_p
row threshold [pair_row $threshold_nf $drain_n $gate_n $drain_p $gate_p THRESHOLD_TAIL $threshold_w $pair_l nfetlvt] \
    d pocket_t {} 0.5

# SENSE PAIR
row sense [pair_row $sense_nf XP SNS_P XN SNS_N SENSE_TAIL $sense_w $sense_l nfetlvt] d pocket_s {} 0.5

# LATCH NFETS
# The cross-coupled pair sits either side of the axis, and the taps go outward from it. No output
# uses a channel: the latch gates join the trunks at their pads and the drains go on straps, so
# LAT_P and LAT_N never run beside each other or beside the CKI track.
proc outward {left right spacing gap} {
    set islands {}
    set xs {}
    set x [expr {-$spacing / 2.0}]
    foreach island $left {
        set x [expr {$x - [island_width $island $gap]}]
        lappend islands $island
        lappend xs [expr {$x + ([lindex $island 0] in {ptap ntap} ? 0.17 : 0.145)}]
        set x [expr {$x - $spacing}]
    }
    set x [expr {$spacing / 2.0}]
    foreach island $right {
        lappend islands $island
        lappend xs [expr {$x + ([lindex $island 0] in {ptap ntap} ? 0.17 : 0.145)}]
        set x [expr {$x + [island_width $island $gap] + $spacing}]
    }
    list $islands $xs
}

set latch_np [list nfetlvt $latch_nw $latch_nl {XP/s LAT_P/t LAT_N/s}]
set left [list $latch_np [tap ptap $latch_nw VSS]]
set right [list [mirror $latch_np] [tap ptap $latch_nw VSS]]
lassign [outward $left $right 0.7 0.09] islands xs
row nlatch $islands d sub $xs 0.3

# PFETS
set latch_pp [list pfet $latch_pw $latch_pl {VDD/u LAT_P/t LAT_N/s}]
set reset_lat [list pfet $precharge_w 0.15 {LAT_P/s CKI VDD/u}]
set reset_x [list pfet $precharge_x_w 0.15 {XP/s CKI VDD/u}]
set left [list $latch_pp $reset_lat $reset_x [tap ntap $precharge_x_w VDD]]
set right [list [mirror $latch_pp] [mirror $reset_lat] [mirror $reset_x] [tap ntap $precharge_x_w VDD]]
lassign [outward $left $right 0.5 0.09] islands xs
row pfets $islands d nwell $xs 0.0

# WIRING
# Every net that a row routes gets one metal2 track per channel, run to its metal3 column or trunk.
# Both nets of a pair get the same track length, the same wire lengths and the same column height.
set right_edge 0.0
foreach well $wells { set right_edge [expr {max($right_edge, [lindex $well 3])}] }
set spine [expr {$right_edge + 2.0}]
# XP, XN, LAT_P and LAT_N rise on metal3 trunks either side of the axis, over the devices, so their
# tracks stay as short as their rows.
set trunk {XP -3.0 XN 3.0 LAT_P -0.8 LAT_N 0.8}
proc column_x {net} {
    global trunk spine_nets spine
    if {[dict exists $trunk $net]} { return [dict get $trunk $net] }
    expr {$spine + [lsearch -exact $spine_nets $net] * 0.8}
}

array set span {}
array set reach {}
array set track {}
proc channel {row side} {
    global alias
    if {[info exists alias($row,$side)]} { return $alias($row,$side) }
    return $row,$side
}
foreach entry $rows {
    lassign $entry row y top
    foreach side {d u} {
        if {[info exists alias($row,$side)]} continue
        set key $row,$side
        set nets {}
        foreach column $columns {
            lassign $column column_row type net route x
            if {$route ne "d" && $route ne "u"} continue
            if {[channel $column_row $route] ne $key || $net in $nets} continue
            lappend nets $net
        }
        set index 0
        set slots [sequence $nets]
        foreach net $slots {
            set track($key,$net) [expr {$side eq "d" ? $y - 1.0 - $index * $track_pitch : $top + 1.0 + $index * $track_pitch}]
            incr index
        }
    }
}

foreach column $columns {
    lassign $column row type net route x y1 y2
    if {$type eq "contact"} {
        rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
        if {[string match UNIT_* $net]} continue
        rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        set low [expr {$y1 - 0.06}]
        set high [expr {$y2 + 0.06}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y1 - 0.165}] [expr {$x + 0.085}] [expr {$y1 + 0.165}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y1 + 0.085}]
        set low [expr {$y1 - 0.145}]
        set high [expr {$y1 + 0.145}]
    }
    if {$route in {d u}} {
        set key [channel $row $route],$net
        set ty $track($key)
        set low [expr {min($low, $ty - 0.16)}]
        set high [expr {max($high, $ty + 0.16)}]
        # A pair net's wire runs on to its partner's track, so both cross the same tracks.
        set other [channel $row $route],[partner $net]
        if {$net ne [partner $net] && [info exists track($other)]} {
            set low [expr {min($low, $track($other) - 0.16)}]
            set high [expr {max($high, $track($other) + 0.16)}]
        }
        rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
        if {[info exists span($key)]} {
            set span($key) [list [expr {min([lindex $span($key) 0], $x)}] [expr {max([lindex $span($key) 1], $x)}]]
        } else {
            set span($key) [list $x $x]
        }
    }
    # A gate beside its own trunk joins it at the pad. The via1 steps away from the trunk so that
    # it clears the via2.
    if {$route eq "t"} {
        set tx [column_x $net]
        set vx [expr {$tx + ($x > $tx ? 0.3 : -0.3)}]
        rect m1 [expr {min($x, $vx) - 0.2}] [expr {$y1 - 0.145}] [expr {max($x, $vx) + 0.2}] [expr {$y1 + 0.145}]
        rect via1 [expr {$vx - 0.13}] [expr {$y1 - 0.13}] [expr {$vx + 0.13}] [expr {$y1 + 0.13}]
        rect m2 [expr {min($vx, $tx) - 0.25}] [expr {$y1 - 0.15}] [expr {max($vx, $tx) + 0.25}] [expr {$y1 + 0.15}]
        rect via2 [expr {$tx - 0.14}] [expr {$y1 - 0.14}] [expr {$tx + 0.14}] [expr {$y1 + 0.14}]
        rect m3 [expr {$tx - 0.2}] [expr {$y1 - 0.2}] [expr {$tx + 0.2}] [expr {$y1 + 0.2}]
        foreach member [list $net [partner $net]] {
            if {![info exists reach($member)]} { set reach($member) [list $y1 $y1] }
            set reach($member) [list [expr {min([lindex $reach($member) 0], $y1)}] [expr {max([lindex $reach($member) 1], $y1)}]]
        }
    }
    rect m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}

foreach key [array names span] {
    set net [lindex [split $key ,] end]
    set base [join [lrange [split $key ,] 0 end-1] ,]
    set x1 1e9
    set x2 -1e9
    foreach member [list $net [partner $net]] {
        if {![info exists span($base,$member)]} continue
        lassign $span($base,$member) low high
        set x1 [expr {min($x1, $low, [column_x $member])}]
        set x2 [expr {max($x2, $high, [column_x $member])}]
    }
    set ty $track($key)
    rect m2 [expr {$x1 - 0.25}] [expr {$ty - 0.15}] [expr {$x2 + 0.25}] [expr {$ty + 0.15}]
    set sx [column_x $net]
    rect via2 [expr {$sx - 0.14}] [expr {$ty - 0.14}] [expr {$sx + 0.14}] [expr {$ty + 0.14}]
    foreach member [list $net [partner $net]] {
        if {![info exists reach($member)]} { set reach($member) [list $ty $ty] }
        set reach($member) [list [expr {min([lindex $reach($member) 0], $ty)}] [expr {max([lindex $reach($member) 1], $ty)}]]
    }
}

# DRAIN STRAPS
# XP and XN leave each pair row on metal2 straps along its two edges, as far apart as the drain
# contacts allow. All unit lines have straps of one length, so that XP and XN see the same metal.
# The latch rows carry all four drain nets. Their output straps sit at fixed heights, on the 1 um
# pfet drains at the foot of the pfet row.
set strap_levels {pfets {LAT_P 0.2 LAT_N 0.8 XP 2.0 XN 2.0} nlatch {LAT_P 0.3 LAT_N 1.7 XP 1.0 XN 1.0}}
set strap_reach 0.0
foreach column $columns {
    lassign $column row type net route x
    if {$route ne "s"} continue
    lappend strap_x($row,$net) $x
    if {$net ni [array get strap_nets $row]} { lappend strap_nets($row) $net }
    if {[string match units* $row]} {
        set strap_reach [expr {max($strap_reach, abs($x), abs([column_x $net]))}]
    }
}
foreach row [array names strap_nets] {
    set entry [lindex $rows [lsearch -index 0 $rows $row]]
    lassign $entry row bottom top
    set nets [lsort $strap_nets($row)]
    set span_x $strap_reach
    if {![string match units* $row]} {
        set span_x 0.0
        foreach net $nets {
            foreach x [concat $strap_x($row,$net) [column_x $net]] { set span_x [expr {max($span_x, abs($x))}] }
        }
    }
    set index 1
    foreach net $nets {
        if {[llength $nets] == 1} {
            set y [expr {($bottom + $top) / 2.0}]
        } else {
            set y [expr {$bottom + 0.2 + ($top - $bottom - 0.4) * ($index - 1) / ([llength $nets] - 1.0)}]
        }
        if {[dict exists $strap_levels $row]} { set y [expr {$bottom + [dict get $strap_levels $row $net]}] }
        incr index
        # Rows with interleaved drains take straps across the whole row. In a mirrored row each
        # strap stops at its own trunk and never passes under the other.
        if {[regexp {^(units|threshold|sense)} $row]} {
            set x1 [expr {-$span_x}]
            set x2 $span_x
        } else {
            set xs [concat $strap_x($row,$net) [column_x $net]]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
        }
        rect m2 [expr {$x1 - 0.25}] [expr {$y - 0.15}] [expr {$x2 + 0.25}] [expr {$y + 0.15}]
        foreach x $strap_x($row,$net) {
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        }
        set sx [column_x $net]
        rect via2 [expr {$sx - 0.14}] [expr {$y - 0.14}] [expr {$sx + 0.14}] [expr {$y + 0.14}]
        foreach member [list $net [partner $net]] {
            if {![info exists reach($member)]} { set reach($member) [list $y $y] }
            set reach($member) [list [expr {min([lindex $reach($member) 0], $y)}] [expr {max([lindex $reach($member) 1], $y)}]]
        }
    }
}

# UNIT SOURCES
# One local interconnect wire joins each unit's source to its switch. It has no metal1, so the drain
# strap above it sees only the thin li edge.
foreach source $sources {
    lassign $source unit x unit_y switch_y line
    if {$line == 0} {
        set edge [expr {$unit_y + 0.12}]
        set far [expr {$switch_y + $switch_w - 0.12}]
    } else {
        set edge [expr {$unit_y + $finger_w - 0.12}]
        set far [expr {$switch_y + 0.12}]
    }
    rect li [expr {$x + $reach_x - 0.085}] [expr {min($edge, $far)}] [expr {$x + $reach_x + 0.085}] [expr {max($edge, $far)}]
}

# WELLS
# The sense pair and the threshold side each sit in an isolated p-well tied to its own tail, inside
# one deep n-well whose n-well ring runs on into the pfet well.
proc bounds {name margin} {
    global wells
    set box {}
    foreach well $wells {
        lassign $well kind x1 y1 x2 y2
        if {$kind ne $name} continue
        if {$box eq {}} { set box [list $x1 $y1 $x2 $y2] }
        set box [list [expr {min([lindex $box 0], $x1)}] [expr {min([lindex $box 1], $y1)}] \
                     [expr {max([lindex $box 2], $x2)}] [expr {max([lindex $box 3], $y2)}]]
    }
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
}
set holes [list [bounds pocket_t 0.4] [bounds pocket_s 0.4]]
lassign [lindex $holes 0] hx1 hy1 hx2 hy2
lassign [lindex $holes 1] sx1 sy1 sx2 sy2
set dx1 [expr {min($hx1, $sx1) - 1.03}]
set dy1 [expr {$hy1 - 1.03}]
set dx2 [expr {max($hx2, $sx2) + 1.03}]
set dy2 [expr {$sy2 + 1.03}]
rect dnwell $dx1 $dy1 $dx2 $dy2
# A strip up the right side joins the ring to the pfet well, so the pfet taps hold both.
lassign [bounds nwell 0.18] px1 py1 px2 py2
set nx1 [expr {min($dx1 - 0.4, $px1)}]
set nx2 [expr {max($dx2 + 0.4, $px2)}]
rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
rect nwell [expr {$dx2 - 1.03}] $dy2 [expr {$dx2 + 0.4}] $py1
rect nwell $nx1 $py1 $nx2 $py2
lassign [bounds nwell_code 0.18] cx1 cy1 cx2 cy2
rect nwell $cx1 $cy1 $cx2 $cy2
foreach hole $holes {
    lassign $hole x1 y1 x2 y2
    box [u $x1] [u $y1] [u $x2] [u $y2]
    erase nwell
    paint pwell
}

# BIAS CAPACITOR
# The bottom plate is VSS and reaches the VSS column directly in metal3; the top plate goes up to
# metal4 and over to the IBIAS column.
lassign [lindex $rows [lsearch -index 0 $rows tail0]] row tail_y
set cap_x1 [expr {-$right_edge + 1.0}]
set cap_y1 [expr {$tail_y}]
set cap_x2 [expr {$cap_x1 + $cbias_w}]
set cap_y2 [expr {$cap_y1 + $cbias_l}]
rect m3 [expr {$cap_x1 - 0.14}] [expr {$cap_y1 - 0.14}] [expr {$cap_x2 + 0.14}] [expr {$cap_y2 + 0.14}]
rect mimcap $cap_x1 $cap_y1 $cap_x2 $cap_y2
rect mimcc [expr {$cap_x1 + 0.5}] [expr {$cap_y1 + 0.5}] [expr {$cap_x2 - 0.5}] [expr {$cap_y2 - 0.5}]
rect m4 [expr {$cap_x1 + 0.4}] [expr {$cap_y1 + 0.4}] [expr {$cap_x2 - 0.4}] [expr {$cap_y2 - 0.4}]
set vss_x [column_x VSS]
rect m3 $cap_x2 $cap_y1 [expr {$vss_x + 0.2}] [expr {$cap_y1 + 1.0}]
set ibias_x [column_x IBIAS]
set strap [expr {($cap_y1 + $cap_y2) / 2.0}]
rect m4 [expr {$cap_x2 - 1.0}] [expr {$strap - 0.5}] [expr {$ibias_x + 0.3}] [expr {$strap + 0.5}]
rect via3 [expr {$ibias_x - 0.16}] [expr {$strap - 0.16}] [expr {$ibias_x + 0.16}] [expr {$strap + 0.16}]
set reach(IBIAS) [list [expr {min([lindex $reach(IBIAS) 0], $strap)}] [expr {max([lindex $reach(IBIAS) 1], $strap)}]]

# GUARD RING
set ring_x1 [expr {min($nx1, $cap_x1, [lindex [bounds sub 0] 0], $cx1) - 1.5}]
set ring_x2 [expr {[column_x [lindex $spine_nets end]] + 1.5}]
set ring_y1 [expr {min($dy1 - 0.4, [lindex [bounds sub 0] 1], $cap_y1, $cy1 - 1.2) - 3.0}]
set ring_y2 [expr {max($py2, $cursor) + 1.5}]
foreach {x1 y1 x2 y2} [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.34}] \
                           $ring_x1 [expr {$ring_y2 - 0.34}] $ring_x2 $ring_y2 \
                           $ring_x1 $ring_y1 [expr {$ring_x1 + 0.34}] $ring_y2 \
                           [expr {$ring_x2 - 0.34}] $ring_y1 $ring_x2 $ring_y2] {
    rect psd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
}
rect psc [expr {$ring_x1 + 0.17}] [expr {$ring_y1 + 0.085}] [expr {$ring_x2 - 0.17}] [expr {$ring_y1 + 0.255}]
rect psc [expr {$ring_x1 + 0.17}] [expr {$ring_y2 - 0.255}] [expr {$ring_x2 - 0.17}] [expr {$ring_y2 - 0.085}]
rect psc [expr {$ring_x1 + 0.085}] [expr {$ring_y1 + 0.6}] [expr {$ring_x1 + 0.255}] [expr {$ring_y2 - 0.6}]
rect psc [expr {$ring_x2 - 0.255}] [expr {$ring_y1 + 0.6}] [expr {$ring_x2 - 0.085}] [expr {$ring_y2 - 0.6}]
rect m1 $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.34}]
rect mcon [expr {$ring_x1 + 0.3}] [expr {$ring_y1 + 0.085}] [expr {$ring_x2 - 0.3}] [expr {$ring_y1 + 0.255}]
set ring_mid [expr {$ring_y1 + 0.17}]
rect m2 [expr {$vss_x - 0.25}] [expr {$ring_mid - 0.15}] [expr {$vss_x + 0.25}] [expr {$ring_mid + 0.15}]
rect via1 [expr {$vss_x - 0.13}] [expr {$ring_mid - 0.13}] [expr {$vss_x + 0.13}] [expr {$ring_mid + 0.13}]
rect via2 [expr {$vss_x - 0.14}] [expr {$ring_mid - 0.14}] [expr {$vss_x + 0.14}] [expr {$ring_mid + 0.14}]
set reach(VSS) [list $ring_mid [lindex $reach(VSS) 1]]

# SPINE
# The trunks are as narrow as the via2 enclosure allows, to keep capacitance off the drain and
# output nodes.
foreach net [concat $spine_nets [dict keys $trunk]] {
    lassign $reach($net) y1 y2
    set x [column_x $net]
    set half [expr {[dict exists $trunk $net] ? 0.165 : 0.2}]
    rect m3 [expr {$x - $half}] [expr {min($y1 - 0.25, $y2 - 0.55)}] [expr {$x + $half}] [expr {$y2 + 0.25}]
}

# PORTS
foreach net {VDD VSS CKI SNS_P SNS_N TH_P TH_N TRIM3 TRIM2 TRIM1 TRIM0 CAL IBIAS LAT_P LAT_N} {
    set x [column_x $net]
    set y2 [expr {[lindex $reach($net) 1] + 0.25}]
    box [u [expr {$x - 0.2}]] [u [expr {$y2 - 0.4}]] [u [expr {$x + 0.2}]] [u $y2]
    label $net c metal3
    port make
}

select top cell
file mkdir build/gds
gds write build/gds/$cell_name.gds
quit -noprompt
