set cell_name pumice_latch
cellname rename (UNNAMED) $cell_name
snap internal

# SIZES
set bias_w 8.0
set bias_l 4.0
set pair_l 2.0
set sense_nf 25                             ;# 1 um fingers, the trim unit's width
set threshold_nf 19
set unit_w 1.0
set pass_w 0.5                              ;# a unit's share of its group's pass pfet
set pass_l 0.35
set off_w 0.42
set precharge_w 1.0                         ;# two fingers on one drain
set equalise_w 0.5
set inv_nw 0.42
set inv_pw 0.84
set cbias_w 20.0
set cbias_l 20.0
set fine_w 11.5                             ;# empty room for the fine trim at each outer end

# REGENERATIVE STAGE SIZES
set input_w 2.0                             ;# six fingers of the 12 um input pfet
set input_l 0.35
set feed_w 2.0
set reset_w 0.42
set gate_nw 0.84
set gate_pw 0.84
set cross_w 2.0
set cross_l 0.25
set out_nw 0.84
set out_pw 1.0

# THRESHOLD SIDE GATES
set threshold_pair {XP TH_N XN TH_P}        ;# MTHRESHOLD_N drain and gate, then MTHRESHOLD_P

# Unit gate nets of side B, and of side A in the same order
set gates_b {UNIT_GATE_B0 UNIT_GATE_B1 UNIT_GATE_B2 UNIT_GATE_B3 UNIT_GATE_CAL UNIT_GATE_CAL_IDLE}
set gates_a {UNIT_GATE_A0 UNIT_GATE_A1 UNIT_GATE_A2 UNIT_GATE_A3 UNIT_GATE_CAL_MIRROR UNIT_GATE_CAL_IDLE_MIRROR}

# Channel tracks follow this order. The pairs nest about the tails, so each net of a pair has its
# partner's neighbours.
set order [concat {VSS VDD IBIAS CKI TRIM0 TRIM0_B TRIM1 TRIM1_B TRIM2 TRIM2_B TRIM3 TRIM3_B CAL CAL_B} $gates_b $gates_a \
               {TH_P SNS_P LAT_P FEED_P REGEN_P GATE_P XP SENSE_TAIL THRESHOLD_TAIL XN GATE_N REGEN_N FEED_N LAT_N SNS_N TH_N}]

# Metal3 columns beyond the devices, on the right and on the left. The left columns serve the XP side
# of the trim array. The unit gate columns come first on both sides and TH_P and TH_N next, as mirror
# images, so that each column of a pair has its partner's neighbours.
set spine_nets [concat $gates_a {TH_P TRIM0 TRIM1 TRIM2 TRIM3 VSS IBIAS SENSE_TAIL THRESHOLD_TAIL VDD SNS_P SNS_N}]
set left_nets [concat $gates_b {TH_N CAL}]
set pairs {{SNS_P SNS_N} {TH_P TH_N} {XP XN} {LAT_P LAT_N} {REGEN_P REGEN_N} {GATE_P GATE_N} {FEED_P FEED_N}}
foreach b $gates_b a $gates_a { lappend pairs [list $b $a] }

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

# The trim side B maps onto side A in the mirror image. The gate switches of the two CAL mirrors have
# their gates on VDD, which holds those units off.
set swaps {XP XN LAT_P LAT_N SNS_P SNS_N TH_P TH_N REGEN_P REGEN_N GATE_P GATE_N FEED_P FEED_N GATE_STACK_P GATE_STACK_N
           TRIM0 TRIM0_B TRIM1 TRIM1_B TRIM2 TRIM2_B TRIM3 TRIM3_B CAL VDD CAL_B VDD}
foreach b $gates_b a $gates_a { lappend swaps $b $a }
proc swap {net} {
    global swaps
    foreach {a b} $swaps {
        if {$net eq $a} { return $b }
        if {$net eq $b && $b ne "VDD"} { return $a }
    }
    return $net
}

proc mirror {island} {
    lassign $island kind w l tokens dy spacing
    set out {}
    foreach token [lreverse $tokens] {
        set parts [split $token /]
        lset parts 0 [swap [lindex $parts 0]]
        lappend out [join $parts /]
    }
    list $kind $w $l $out $dy $spacing
}

# Where a gate pad and its neighbouring contact route to the same side, the gate stands 0.25 um
# off the contacts so that their metal1 columns clear.
set wide 0.25

# DEVICE ISLANDS
# An island is {kind w l tokens dy}, kind nfet, nfetlvt, pfet, pfetlvt, ptap or ntap, raised by dy in
# its row. Tokens alternate contact and gate. A contact NET/d or NET/u routes down or up, NET/s goes
# to a strap over the row, NET/g to the drain strap between the input rows, NET/x is shared diffusion
# with no cut, lengthened as below (NET/sx strapped), NET/- is li only. A gate NET/route/length/layer
# takes the row's side, the island's length and its device by default; route t joins the net's own
# trunk at the pad, td and tu with the pad below or above, and route l leaves the pad on li for a
# link to the same net's contacts nearby, lu with the pad above.
proc pitch {l gap} { expr {$l + 2 * $gap + 0.17} }

proc gate_length {token l} {
    set length [lindex [split $token /] 2]
    expr {$length eq "" ? $l : $length}
}

# A shared node keeps a low-threshold gate 0.65 um from a standard one, for the LVTN spacing.
set series_extra 0.3

proc island_span {island gap} {
    global series_extra
    lassign $island kind w l tokens dy spacing
    if {$spacing ne ""} { set gap $spacing }
    set span 0.0
    for {set index 1} {$index < [llength $tokens]} {incr index 2} {
        set span [expr {$span + [pitch [gate_length [lindex $tokens $index] $l] $gap]}]
        if {[string match *x* [lindex [split [lindex $tokens $index+1] /] 1]]} { set span [expr {$span + $series_extra}] }
    }
    return $span
}

proc island_width {island gap} {
    if {[lindex $island 0] in {ptap ntap}} { return 0.34 }
    expr {[island_span $island $gap] + 0.29}
}

set columns {}
set links {}
set wells {}

proc island {x0 y island row gap gates well} {
    global columns wells series_extra links
    lassign $island kind w l tokens dy spacing
    if {$dy ne ""} { set y [expr {$y + $dy}] }
    if {$spacing ne ""} { set gap $spacing }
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
    array set layers {nfet {ndiff ndc nfet} nfetlvt {ndiff ndc nfetlvt} pfet {pdiff pdc pfet} pfetlvt {pdiff pdc pfetlvt}}
    lassign $layers($kind) diffusion cut fet
    set x1 [expr {$x0 - 0.145}]
    set x2 [expr {$x0 + [island_span $island $gap] + 0.145}]
    rect $diffusion $x1 $y $x2 [expr {$y + $w}]
    lappend wells [list $well $x1 $y $x2 [expr {$y + $w}] $kind]
    set x $x0
    for {set index 0} {$index < [llength $tokens]} {incr index} {
        set parts [split [lindex $tokens $index] /]
        lassign $parts net route
        if {$index % 2 == 0} {
            if {[string match *x* $route]} { set x [expr {$x + $series_extra}] }
            if {$route eq "x"} continue
            set y1 [expr {$y + 0.06}]
            set y2 [expr {$y + $w - 0.06}]
            # A drain to the band is contacted only at its end nearest the band, which keeps its local
            # interconnect off the gates beside it.
            if {$route eq "g"} {
                if {$gates eq "d"} { set y1 [expr {$y2 - 0.17}] } else { set y2 [expr {$y1 + 0.17}] }
            }
            rect $cut [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
            lappend columns [list $row contact $net $route $x $y1 $y2]
            continue
        }
        set length [gate_length [lindex $tokens $index] $l]
        set gx [expr {$x + 0.085 + $gap + $length / 2.0}]
        set x [expr {$x + [pitch $length $gap]}]
        set side $gates
        if {$route in {d u}} { set side $route }
        if {[string length $route] == 2} { set side [string index $route 1] }
        set pad [expr {$side eq "d" ? $y - 0.45 : $y + $w + 0.45}]
        set half [expr {max($length, 0.27) / 2.0}]
        set bottom [expr {min($y - 0.13, $pad - 0.165)}]
        set top [expr {max($y + $w + 0.13, $pad + 0.165)}]
        rect poly [expr {$gx - $length / 2.0}] $bottom [expr {$gx + $length / 2.0}] $top
        rect poly [expr {$gx - $half}] [expr {$pad - 0.165}] [expr {$gx + $half}] [expr {$pad + 0.165}]
        set layer [lindex $parts 3]
        rect [expr {$layer eq "" ? $fet : $layer}] [expr {$gx - $length / 2.0}] $y [expr {$gx + $length / 2.0}] [expr {$y + $w}]
        if {[string index $route 0] eq "l"} {
            rect pc [expr {$gx - 0.085}] [expr {$pad - 0.085}] [expr {$gx + 0.085}] [expr {$pad + 0.085}]
            rect li [expr {$gx - 0.085}] [expr {$pad - 0.165}] [expr {$gx + 0.085}] [expr {$pad + 0.165}]
            lappend links [list $row $net $gx $pad]
        } elseif {$route ne "-"} {
            rect pc [expr {$gx - 0.085}] [expr {$pad - 0.085}] [expr {$gx + 0.085}] [expr {$pad + 0.085}]
            lappend columns [list $row gate $net [expr {[string index $route 0] eq "t" ? "t" : $side}] $gx $pad $pad]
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
            lassign [split [lindex $tokens $index] /] net route
            if {$index % 2 == 1 && $kind ni {ptap ntap}} {
                if {[string length $route] == 2} continue
                if {$route ni {d u t - l}} { set route $gates }
            }
            if {[string match *$side* $route] && $route ne "-" && $net ni $nets} { lappend nets $net }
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

# The stage's nets, the unit gates and, at the pass pfets, the threshold inputs share a track with
# their mirror images where their wires stay apart, and each keeps its own length. The nets listed
# take their partners' tracks.
array set shared_nets [list stage_p,u {REGEN_N GATE_N FEED_N} stage_n,d {REGEN_N GATE_N} \
                           lower,d $gates_a upper,u $gates_a code_p,u [concat $gates_a TH_P]]
proc shared_tracks {key nets} {
    global shared_nets
    set out {}
    if {![info exists shared_nets($key)]} { return $out }
    foreach net $shared_nets($key) {
        if {$net in $nets && [partner $net] in $nets} { lappend out $net }
    }
    return $out
}

proc without {items drop} {
    set out {}
    foreach item $items { if {$item ni $drop} { lappend out $item } }
    return $out
}

# Places a row and returns its bottom y. The x list gives each island's first contact, or is empty
# for a centred row. The well is one name or one per island.
proc row {row islands gates well {xs {}} {extra 0.0} {gap 0.09} {shared {}} {reserve {}}} {
    global cursor rows track_pitch alias
    set below [row_nets $islands $gates d]
    set above [concat [row_nets $islands $gates u] $reserve]
    set below [llength [sequence [without $below [shared_tracks $row,d $below]]]]
    set above [llength [sequence [without $above [shared_tracks $row,u $above]]]]
    if {$shared ne {}} {
        set alias($row,d) $shared
        set below 0
    }
    set y [expr {$cursor + $extra}]
    if {$below > 0} { set y [expr {$y + 1.0 + ($below - 1) * $track_pitch + 0.35}] }
    if {$gates eq "d" && $below == 0} { set y [expr {$y + 0.8}] }
    set height 0.0
    foreach island $islands {
        set dy [lindex $island 4]
        set height [expr {max($height, [lindex $island 1] + ($dy eq "" ? 0 : $dy))}]
    }
    if {[llength $well] == 1} { set well [lrepeat [llength $islands] $well] }
    if {$xs eq {}} {
        set total [expr {-0.3}]
        foreach island $islands { set total [expr {$total + [island_width $island $gap] + 0.3}] }
        set x [expr {-$total / 2.0}]
        foreach island $islands {
            set start [expr {[lindex $island 0] in {ptap ntap} ? $x + 0.17 : $x + 0.145}]
            lappend xs $start
            set x [expr {$x + [island_width $island $gap] + 0.3}]
        }
    }
    foreach island $islands start $xs kind $well {
        island $start $y $island $row $gap $gates $kind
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

proc tap {kind w net {side u} {dy 0}} { list $kind $w 0 [list $net/$side] $dy }
proc dummy {kind w l net {side u} {dy 0}} { list $kind $w $l [list $net/$side $net $net/$side] $dy }

# Islands laid side by side from the right end x leftward, and their first contacts
proc pack_left {islands right {spacing 0.3} {gap 0.09}} {
    set xs {}
    set x $right
    foreach island [lreverse $islands] {
        set x [expr {$x - [island_width $island $gap]}]
        lappend xs [expr {$x + ([lindex $island 0] in {ptap ntap} ? 0.17 : 0.145)}]
        set x [expr {$x - $spacing}]
    }
    list [lreverse $xs] $x
}

# Mirror image of islands placed at xs
proc mirror_row {islands xs {gap 0.09}} {
    set out {}
    set out_xs {}
    foreach island [lreverse $islands] x [lreverse $xs] {
        lappend out [mirror $island]
        lappend out_xs [expr {-$x - ([lindex $island 0] in {ptap ntap} ? 0 : [island_span $island $gap])}]
    }
    list $out $out_xs
}

# A pair row holds nf fingers of each device, one on each end drain and the rest in alternating
# pairs about shared sources, so that the two centroids lie a finger pitch over nf apart.
# The drains go to the straps between the two input rows. Taps part the row at the sources after
# the fingers in splits, for the latch-up rule, and the dummies stand apart from the end drains.
# Dummies in an isolated p-well are tied to its tail, not to VSS, because n+ on VSS in a well that
# sits at the tail voltage would be a forward-biased diode at the upper common modes.
proc pair_row {nf splits drain_a gate_a drain_b gate_b source w l kind side} {
    set tokens [list $drain_a/g $gate_a $source/$side]
    for {set group 0} {$group < $nf - 1} {incr group} {
        if {$group % 2 == 0} {
            lappend tokens $gate_b $drain_b/g $gate_b $source/$side
        } else {
            lappend tokens $gate_a $drain_a/g $gate_a $source/$side
        }
    }
    lappend tokens $gate_b $drain_b/g
    set tap [tap ptap $w $source $side]
    set end [dummy $kind $w $l $source $side]
    set islands [list $tap $end]
    set start 0
    foreach finger $splits {
        lappend islands [list $kind $w $l [lrange $tokens $start [expr {2 * $finger}]] 0] $tap
        set start [expr {2 * $finger}]
    }
    lappend islands [list $kind $w $l [lrange $tokens $start end] 0] $end $tap
}

# Islands centred on the axis, and their first contacts
proc centred {islands {spacing 0.3}} {
    set width [expr {-$spacing}]
    foreach island $islands { set width [expr {$width + [island_width $island 0.09] + $spacing}] }
    lindex [pack_left $islands [expr {$width / 2.0}] $spacing] 0
}

# TRIM LINES
# Side B (XP, TH_N) is drawn left of the input pairs and side A (XN, TH_P) right of them as its
# mirror image. Each side has two lines level with the input rows, the lower one raised to the top
# of its row, so that both reach the drain strap between the rows. A slot is one unit, with its gate
# on its group's gate net and its source on a tail contact, and two units share each drain, so a
# slot costs 2.35 um. Slot k of the lower line and slot 7 - k of the upper one take the same bit,
# which gives every bit the side's centroid. The CAL unit stands opposite the bit 0 unit, and the
# idle unit, whose drain is VDD, ends the upper line opposite a dummy. A tap splits each line in two
# for the latch-up rule.
set slots(lo) {3 2 3 0 3 2 3 1 DUMMY}
set slots(hi) {1 3 2 3 CAL 3 2 3 IDLE}

proc slot_gate {slot} {
    switch $slot {
        DUMMY { return THRESHOLD_TAIL }
        IDLE { return UNIT_GATE_CAL_IDLE }
        CAL { return UNIT_GATE_CAL }
    }
    return UNIT_GATE_B$slot
}

# A line's islands, left to right, for the left side
proc trim_line {line dy side} {
    global slots unit_w pair_l
    set last [lindex $slots($line) end]
    set tokens [list [expr {$last eq "IDLE" ? "VDD/$side" : "THRESHOLD_TAIL/s"}] [slot_gate $last]]
    set islands {}
    for {set stack 3} {$stack >= 0} {incr stack -1} {
        set outer [slot_gate [lindex $slots($line) [expr {2 * $stack + 1}]]]
        set inner [slot_gate [lindex $slots($line) [expr {2 * $stack}]]]
        lappend tokens THRESHOLD_TAIL/s $outer XP/g $inner
        if {$stack == 2} {
            lappend islands [list nfetlvt $unit_w $pair_l [concat $tokens THRESHOLD_TAIL/s] $dy] [tap ptap $unit_w THRESHOLD_TAIL s $dy]
            set tokens {}
        }
    }
    lappend islands [list nfetlvt $unit_w $pair_l [concat $tokens THRESHOLD_TAIL/s] $dy]
    set end [dummy nfetlvt $unit_w $pair_l THRESHOLD_TAIL s $dy]
    set tap [tap ptap $unit_w THRESHOLD_TAIL s$side $dy]
    concat [list $tap $end] $islands [list $end $tap]
}

# INPUT ROWS
# The threshold pair and the lower trim lines share one isolated p-well tied to THRESHOLD_TAIL. The
# sense pair sits above in its own well tied to SENSE_TAIL, between the precharge pfets, which stand
# in the n-well strips that part it from the upper trim lines. XP and XN run on two straps between the
# rows, so the drains of all four devices and every unit reach them directly.
lassign $threshold_pair drain_n gate_n drain_p gate_p
set threshold [pair_row $threshold_nf {7 15 23 31} $drain_n $gate_n $drain_p $gate_p THRESHOLD_TAIL $unit_w $pair_l nfetlvt d]
set sense [pair_row $sense_nf {9 17 25 33 41} XP SNS_P XN SNS_N SENSE_TAIL $unit_w $pair_l nfetlvt u]
set threshold_xs [centred $threshold]
set sense_xs [centred $sense]
set centre_half [expr {-[lindex $sense_xs 0] + 0.17}]
set precharge [list pfet $precharge_w 0.15 {VDD/u CKI XP/g CKI VDD/u} 0 $wide]
set equalise [list pfet $equalise_w 0.15 {XN/g CKI XP/g} 0 $wide]
set equalise_x [expr {-$centre_half - 1.0 - [island_width $equalise $wide] + 0.145}]
set precharge_x [expr {$equalise_x - 0.145 - 0.3 - [island_width $precharge $wide] + 0.145}]
set precharge_tap [tap ntap $precharge_w VDD u]
set precharge_tap_x [expr {$precharge_x - 0.145 - 0.3 - 0.17}]
set trim_edge [expr {$precharge_tap_x - 0.17 - 1.0}]

set lo [trim_line lo 0 d]
set hi [trim_line hi 0 u]
lassign [pack_left $lo $trim_edge] lo_xs trim_left
lassign [pack_left $hi $trim_edge] hi_xs
lassign [mirror_row $lo $lo_xs] lo_right lo_right_xs
lassign [mirror_row $hi $hi_xs] hi_right hi_right_xs

# REGENERATIVE STAGE
# Two rows above the input rows, mirrored about the axis: the pfets route up and the nfets down,
# each into a channel of its own, and the nets that both rows share join on metal3 trunks. A shared
# channel shorted wires that met from both rows. Devices are listed from the axis outward for the
# left side, and the cross-coupled pair sits on the axis. The input pfet takes its gate pads below
# the row, where XP and XN rise to them on their own trunks, so its contacts all route up.
set apart 0.35                              ;# gate to contact beside REGEN, against the Miller coupling
set input [list pfetlvt $input_w $input_l [concat [lrepeat 3 VDD/u XP/td FEED_P/u XP/td] VDD/u] 0]
set stage_p_side [list \
    [list pfet $out_pw 0.15 {VDD/u REGEN_P LAT_N/u} 0 $apart] \
    [list pfet $feed_w 0.15 {FEED_P/u GATE_P REGEN_P/u} 0 $apart] \
    $input \
    [list pfet $reset_w 0.15 {VDD/u CKI FEED_P/u} 0 $wide] \
    [list pfet $gate_pw 0.15 {VDD/u CKI GATE_P/u LAT_P VDD/u} 0 $wide] \
    [tap ntap $gate_pw VDD u]]
set stage_n_centre [list [list nfet $cross_w $cross_l {REGEN_P/- REGEN_N/lu VSS/u REGEN_P/l REGEN_N/-} 0 0.09]]
set stage_n_side [list \
    [list nfet $reset_w 0.15 {VSS/u GATE_P REGEN_P/d} 0 $apart] \
    [list nfet $out_nw 0.15 {VSS/u REGEN_P LAT_N/d} 0 $apart] \
    [list nfet $gate_nw 0.15 {VSS/u LAT_P GATE_STACK_P/x CKI GATE_P/d} 0 $wide] \
    [tap ptap $gate_nw VSS u]]

# A centred group and its mirrored sides, clear of the axis by at least clear
proc block_row {centre side {clear 0.0}} {
    set width -0.3
    foreach island $centre { set width [expr {$width + [island_width $island 0.09] + 0.3}] }
    set x [expr {-$width / 2.0}]
    set xs {}
    foreach island $centre {
        lappend xs [expr {$x + 0.145}]
        set x [expr {$x + [island_width $island 0.09] + 0.3}]
    }
    lassign [pack_left [lreverse $side] [expr {-max($width / 2.0, $clear) - 0.3}]] side_xs
    lassign [mirror_row [lreverse $side] $side_xs] right right_xs
    list [concat [lreverse $side] $centre $right] [concat $side_xs $xs $right_xs]
}
lassign [block_row {} $stage_p_side 0.6] stage_p stage_p_xs
lassign [block_row $stage_n_centre $stage_n_side] stage_n stage_n_xs

proc column_x {net} {
    global trunk spine_nets spine left_nets left_spine
    if {[dict exists $trunk $net]} { return [dict get $trunk $net] }
    if {$net in $left_nets} { return [expr {$left_spine - [lsearch -exact $left_nets $net] * 0.8}] }
    if {$net in $spine_nets} { return [expr {$spine + [lsearch -exact $spine_nets $net] * 0.8}] }
    return ""
}

# CODE ROWS
# The inverters sit below the tails, away from the latch, so that the code lines stay off XP, XN and
# the outputs. Each trim group's gate switch, a pass pfet from the threshold input and an off nfet to
# VSS, shares the pfet row under its side's trim lines, from their outer end, so that the unit gate
# wires to the columns stay short. Side A's switches are the mirror image of side B's.
set inverters [list [tap ntap $inv_pw VDD]]
foreach net {TRIM0 TRIM1 TRIM2 TRIM3 CAL} {
    lappend inverters [list pfet $inv_pw 0.15 [list ${net}_B/u $net VDD/u]]
}
lappend inverters [tap ntap $inv_pw VDD]
set inverter_xs [centred $inverters]
set code_half [expr {-[lindex $inverter_xs 0] + 0.17}]

set pass [list [tap ntap [expr {2 * $pass_w}] VDD]]
set off [list [tap ptap $off_w VSS]]
foreach {group control units} {CAL_IDLE CAL 1 CAL CAL_B 1 B3 TRIM3 8 B2 TRIM2 4 B1 TRIM1 2 B0 TRIM0 1} {
    set nf [expr {max(1, $units / 2)}]
    set tokens [list TH_N/u]
    for {set finger 0} {$finger < $nf} {incr finger} {
        lappend tokens $control [expr {$finger % 2 == 0 ? "UNIT_GATE_$group/u" : "TH_N/u"}]
    }
    lappend pass [list pfetlvt [expr {$pass_w * $units / $nf}] $pass_l $tokens 0]
    lappend off [list nfet $off_w 0.15 [list UNIT_GATE_$group/u $control VSS/u] 0]
}
lappend pass [tap ntap [expr {2 * $pass_w}] VDD]
lappend off [tap ptap $off_w VSS]
lassign [pack_left $off 0.0] off_xs x
lassign [pack_left $pass [expr {$x + 0.3 - 1.0}]] pass_xs x  ;# 1 um keeps the off nfets clear of the n-well
set shift [expr {$trim_left - $x}]
set switches [concat $pass $off]
set switch_xs [lmap x [concat $pass_xs $off_xs] {expr {$x + $shift}}]
lassign [mirror_row $switches $switch_xs] switches_a switch_xs_a
row code_p [concat $switches $inverters $switches_a] d \
    [concat [lrepeat [llength $pass] nwell_pass_b] [lrepeat [llength $off] sub] [lrepeat [llength $inverters] nwell_code] \
         [lrepeat [llength $off] sub] [lrepeat [llength $pass] nwell_pass_a]] \
    [concat $switch_xs $inverter_xs $switch_xs_a]
set islands [list [tap ptap $inv_nw VSS]]
foreach net {TRIM0 TRIM1 TRIM2 TRIM3 CAL} {
    lappend islands [list nfet $inv_nw 0.15 [list ${net}_B/u $net VSS/u]]
}
lappend islands [tap ptap $inv_nw VSS]
row code_n $islands d sub

# TAIL MIRRORS
# Sense (S) and threshold (T) units share a VSS source in pairs, ST TS BB ST TS on one row and
# ST TS ST TS ST TS on the next, both centred, so that the two tails share a centroid in x and y. The
# bias diode (B) takes the middle of the first row. Each pair has a tap beside it for the latch-up rule.
set layout [list {SENSE_TAIL THRESHOLD_TAIL THRESHOLD_TAIL SENSE_TAIL IBIAS IBIAS SENSE_TAIL THRESHOLD_TAIL THRESHOLD_TAIL SENSE_TAIL} \
                 {SENSE_TAIL THRESHOLD_TAIL THRESHOLD_TAIL SENSE_TAIL SENSE_TAIL THRESHOLD_TAIL THRESHOLD_TAIL SENSE_TAIL SENSE_TAIL THRESHOLD_TAIL THRESHOLD_TAIL SENSE_TAIL}]
for {set line 0} {$line < 2} {incr line} {
    set islands [list [tap ptap $bias_w VSS] [dummy nfet $bias_w $bias_l VSS]]
    foreach {left right} [lindex $layout $line] {
        lappend islands [tap ptap $bias_w VSS] [list nfet $bias_w $bias_l [list $left/u IBIAS VSS/u IBIAS $right/u] 0]
    }
    lappend islands [tap ptap $bias_w VSS] [dummy nfet $bias_w $bias_l VSS] [tap ptap $bias_w VSS]
    row tail$line $islands d sub
}

# The input rows. The band between them is 3 um tall, which leaves 1.6 um between the straps. At
# 2.4 um XP took 1.2 fF more from XN, and at 3.5 um the longer drains added 0.3 fF to XP.
proc strap_at {net x} {
    global strap_y
    expr {($x < 0) == ($net eq "XP") ? $strap_y(hi) : $strap_y(lo)}
}
set band_gap 3.0
set strap_y(lo) 0.55
set strap_y(hi) [expr {$band_gap - 0.55}]
row lower [concat $lo $threshold $lo_right] d pocket_t [concat $lo_xs $threshold_xs $lo_right_xs]
set strap_y(lo) [expr {$cursor + $strap_y(lo)}]
set strap_y(hi) [expr {$cursor + $strap_y(hi)}]
row upper [concat $hi [list $precharge_tap $precharge $equalise] $sense \
         [list [mirror $equalise] [mirror $precharge] $precharge_tap] $hi_right] u \
    [concat [lrepeat [llength $hi] pocket_tl] nwell_x nwell_x nwell_x [lrepeat [llength $sense] pocket_s] \
         nwell_x nwell_x nwell_x [lrepeat [llength $hi_right] pocket_tr]] \
    [concat $hi_xs $precharge_tap_x $precharge_x $equalise_x $sense_xs \
         [expr {-$equalise_x - [island_span $equalise 0.09]}] [expr {-$precharge_x - [island_span $precharge 0.09]}] \
         [expr {-$precharge_tap_x}] $hi_right_xs] \
    $band_gap

# STAGE ROWS
row stage_p $stage_p u nwell $stage_p_xs 0.8
row stage_n $stage_n d sub $stage_n_xs 0.1

# CROSS-COUPLED PAIR
# Each gate reaches the far drain and the reset drain beyond it on local interconnect, one above
# the row and one below, so that REGEN_P and REGEN_N keep to their own sides in the channel and
# end short of the LAT crossing.
foreach link $links {
    lassign $link row net gx pad
    foreach column $columns {
        lassign $column column_row type column_net route x y1 y2
        if {$column_row ne $row || $type ne "contact" || $column_net ne $net || abs($x - $gx) > 2.0} continue
        rect li [expr {min($x, $gx) - 0.085}] [expr {$pad - 0.085}] [expr {max($x, $gx) + 0.085}] [expr {$pad + 0.085}]
        rect li [expr {$x - 0.085}] [expr {min($pad, $y1) - 0.085}] [expr {$x + 0.085}] [expr {max($pad, $y2) + 0.085}]
    }
}

# Trunks on the left, mirrored on the right
proc stage_columns {row type net} {
    global columns
    set xs {}
    foreach column $columns {
        lassign $column column_row column_type column_net route x
        if {$column_row eq $row && $column_type eq $type && $column_net eq $net && $x < 0} { lappend xs $x }
    }
    lsort -real $xs
}
set input_gates [stage_columns stage_p gate XP]
set trunk [dict create XP [expr {([lindex $input_gates 0] + [lindex $input_gates end]) / 2.0}]]
dict set trunk REGEN_P -2.1
dict set trunk LAT_P -2.9
dict set trunk GATE_P -3.75
foreach net {XP REGEN_P GATE_P LAT_P} { dict set trunk [partner $net] [expr {-[dict get $trunk $net]}] }

# CKI trunk
# The clock rises just beyond the stage's outer clock gates, clear of its channel tracks.
dict set trunk CKI -12.4

# Code trunks
# Each inverter output rises beside the inverters to the gates of its switches, TRIM0_B to TRIM3_B
# toward side A on the right and CAL_B toward side B on the left.
foreach net {TRIM0_B TRIM1_B TRIM2_B TRIM3_B} index {0 1 2 3} {
    dict set trunk $net [expr {$code_half + 1.0 + $index * 0.8}]
}
dict set trunk CAL_B [expr {-$code_half - 1.0}]

# WIRING
# Every net that a row routes gets one metal2 track per channel, run to its metal3 column or trunk,
# or only across its own devices where it has neither. Both nets of a pair get the same track
# length, the same wire lengths and the same column height, except where they share a track, as in
# the stage and at the unit gates, whose nets are drawn as mirror images and keep their own lengths.
set right_edge 0.0
set left_edge 0.0
foreach well $wells {
    set right_edge [expr {max($right_edge, [lindex $well 3])}]
    set left_edge [expr {min($left_edge, [lindex $well 1])}]
}
set spine [expr {max($right_edge, -$left_edge) + $fine_w + 2.0}]
set left_spine [expr {-$spine}]

array set span {}

# LAT_P and LAT_N cross the axis in both stage channels. Each takes its own track on the left and its
# partner's on the right, so that they see the same neighbours. At the axis one changes tracks on
# metal1 and the other hops over it on metal3, LAT_P hopping in the nfet channel and LAT_N in the
# pfet channel, because the hop adds 0.14 fF towards both REGEN nodes. An uneven 0.2 fF between
# REGEN and LAT decided every cycle alike at ff_hot.
set crossing {LAT_P LAT_N}
set hop 0.56
proc track_at {key net x} {
    global track crossing
    set other $key,[partner $net]
    if {$net in $crossing && $x > 0 && [info exists track($other)]} { return $track($other) }
    return $track($key,$net)
}
array set reach {}
array set track {}
proc channel {row side} {
    global alias
    if {[info exists alias($row,$side)]} { return $alias($row,$side) }
    return $row,$side
}
proc extend {net y} {
    global reach
    foreach member [list $net [partner $net]] {
        if {![info exists reach($member)]} { set reach($member) [list $y $y] }
        set reach($member) [list [expr {min([lindex $reach($member) 0], $y)}] [expr {max([lindex $reach($member) 1], $y)}]]
    }
}
proc channel_route {route} {
    foreach side {d u} { if {[string match *$side* $route]} { return $side } }
    return ""
}
foreach entry $rows {
    lassign $entry row y top
    foreach side {d u} {
        if {[info exists alias($row,$side)]} continue
        set key $row,$side
        set nets {}
        foreach column $columns {
            lassign $column column_row type net route x
            set route [channel_route $route]
            if {$route eq "" || [channel $column_row $route] ne $key} continue
            if {$net ni $nets} { lappend nets $net }
        }
        set shared [shared_tracks $key $nets]
        set nets [without $nets $shared]
        set index 0
        foreach net [sequence $nets] {
            set track($key,$net) [expr {$side eq "d" ? $y - 1.0 - $index * $track_pitch : $top + 1.0 + $index * $track_pitch}]
            incr index
        }
        foreach net $shared { set track($key,$net) $track($key,[partner $net]) }
    }
}

# Precharge clock level, midway between VDD and SNS_P where the trim tracks leave the pairs free
set track(upper,u,CKI) [expr {($track(upper,u,VDD) + $track(upper,u,SNS_P)) / 2.0}]

foreach column $columns {
    lassign $column row type net route x y1 y2
    if {$type eq "contact"} {
        rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
        if {$route eq "-"} continue
        # A drain runs on local interconnect to its strap, where it steps up, because the drains that
        # cross the other strap couple far less to it from there. Every contact in the stage takes
        # metal1 only at its routed end, off the gates and contacts beside it.
        if {$route eq "g"} {
            set ty [strap_at $net $x]
            rect li [expr {$x - 0.085}] [expr {min($y1, $ty - 0.165)}] [expr {$x + 0.085}] [expr {max($y2, $ty + 0.165)}]
            set y1 [expr {$ty - 0.085}]
            set y2 [expr {$ty + 0.085}]
        } elseif {$row in {stage_p stage_n}} {
            if {[channel_route $route] eq "u"} { set y1 [expr {$y2 - 0.17}] } else { set y2 [expr {$y1 + 0.17}] }
        }
        rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        set low [expr {$y1 - 0.06}]
        set high [expr {$y2 + 0.06}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y1 - 0.165}] [expr {$x + 0.085}] [expr {$y1 + 0.165}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y1 + 0.085}]
        set low [expr {$y1 - 0.145}]
        set high [expr {$y1 + 0.145}]
    }
    if {[string match *s* $route]} {
        set strap [expr {$x < -$centre_half ? "left" : ($x > $centre_half ? "right" : "centre")}]
        lappend strap_x($row,$net,$strap) $x
        set strap_level($row,$net,$strap) [expr {($y1 + $y2) / 2.0}]
    }
    if {$route eq "g"} {
        set ty [strap_at $net $x]
        set low [expr {min($low, $ty - 0.16)}]
        set high [expr {max($high, $ty + 0.16)}]
        rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
        lappend gap_x($net) $x
    }
    set side [channel_route $route]
    if {$side ne ""} {
        set key [channel $row $side],$net
        set ty [track_at [channel $row $side] $net $x]
        set low [expr {min($low, $ty - 0.16)}]
        set high [expr {max($high, $ty + 0.16)}]
        # A pair net's wire runs on to its partner's track, so both cross the same tracks.
        set other [channel $row $side],[partner $net]
        if {$net ne [partner $net] && [info exists track($other)] && $net ni $crossing} {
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
        extend $net $y1
    }
    rect m1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}

foreach key [array names span] {
    set net [lindex [split $key ,] end]
    set base [join [lrange [split $key ,] 0 end-1] ,]
    set x1 1e9
    set x2 -1e9
    set members [list $net [partner $net]]
    if {[shared_tracks $base $members] ne {}} { set members [list $net] }
    foreach member $members {
        if {![info exists span($base,$member)]} continue
        lassign $span($base,$member) low high
        set xs [list $low $high]
        if {[column_x $member] ne ""} { lappend xs [column_x $member] }
        set x1 [expr {min($x1, [tcl::mathfunc::min {*}$xs])}]
        set x2 [expr {max($x2, [tcl::mathfunc::max {*}$xs])}]
    }
    set ty $track($key)
    set sx [column_x $net]
    if {$net in $crossing && [info exists track($base,[partner $net])]} {
        set other $track($base,[partner $net])
        if {$net eq [expr {$base eq "stage_p,u" ? "LAT_P" : "LAT_N"}]} {
            rect m2 [expr {$x1 - 0.25}] [expr {$ty - 0.15}] 0.16 [expr {$ty + 0.15}]
            rect m2 -0.16 [expr {$other - 0.15}] [expr {$x2 + 0.25}] [expr {$other + 0.15}]
            rect m1 -0.13 [expr {min($ty, $other) - 0.16}] 0.13 [expr {max($ty, $other) + 0.16}]
            foreach y [list $ty $other] { rect via1 -0.13 [expr {$y - 0.13}] 0.13 [expr {$y + 0.13}] }
        } else {
            rect m2 [expr {$x1 - 0.25}] [expr {$ty - 0.15}] [expr {-$hop + 0.25}] [expr {$ty + 0.15}]
            rect m2 [expr {$hop - 0.25}] [expr {$other - 0.15}] [expr {$x2 + 0.25}] [expr {$other + 0.15}]
            foreach x [list -$hop $hop] y [list $ty $other] {
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
                rect m3 [expr {$x - 0.205}] [expr {$y - 0.205}] [expr {$x + 0.205}] [expr {$y + 0.205}]
            }
            rect m3 -$hop [expr {$ty - 0.205}] 0.205 [expr {$ty + 0.205}]
            rect m3 -0.205 [expr {min($ty, $other) - 0.205}] 0.205 [expr {max($ty, $other) + 0.205}]
            rect m3 -0.205 [expr {$other - 0.205}] $hop [expr {$other + 0.205}]
        }
        set ty [track_at $base $net $sx]
        rect via2 [expr {$sx - 0.14}] [expr {$ty - 0.14}] [expr {$sx + 0.14}] [expr {$ty + 0.14}]
        extend $net $ty
        continue
    }
    if {$net eq "CKI"} continue
    rect m2 [expr {$x1 - 0.25}] [expr {$ty - 0.15}] [expr {$x2 + 0.25}] [expr {$ty + 0.15}]
    if {$sx eq ""} {
        set label_at($net) [list [expr {($x1 + $x2) / 2.0}] $ty]
        continue
    }
    rect via2 [expr {$sx - 0.14}] [expr {$ty - 0.14}] [expr {$sx + 0.14}] [expr {$ty + 0.14}]
    extend $net $ty
}

# CKI ACROSS THE PAIRS
# The two gates of each precharge pfet join on metal2 and go up to metal4, which crosses the pairs
# above the channel's tracks and drops to the CKI trunk on its way.
set ty $track(upper,u,CKI)
set gates [stage_columns upper gate CKI]
set mid [expr {([lindex $gates 0] + [lindex $gates end]) / 2.0}]
set sx [column_x CKI]
foreach x [list $mid [expr {-$mid}] $sx [expr {-$sx}]] {
    rect m4 [expr {$x - 0.225}] [expr {$ty - 0.225}] [expr {$x + 0.225}] [expr {$ty + 0.225}]
    rect m3 [expr {$x - 0.32}] [expr {$ty - 0.2}] [expr {$x + 0.32}] [expr {$ty + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    if {abs($x) == abs($sx)} continue
    set half [expr {([lindex $gates end] - [lindex $gates 0]) / 2.0 + 0.25}]
    rect m2 [expr {$x - $half}] [expr {$ty - 0.15}] [expr {$x + $half}] [expr {$ty + 0.15}]
    rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
}
rect m4 $mid [expr {$ty - 0.15}] [expr {-$mid}] [expr {$ty + 0.15}]
extend CKI $ty

# A second trunk mirrors the first, so that the clock reaches both halves of the stage alike, each
# half from its own trunk, and the stage's clock tracks stop short of the axis. With one trunk every
# ff_hot decision came out the same way.
foreach row {stage_p stage_n} side {u d} {
    set y $track($row,$side,CKI)
    set inner [lindex [stage_columns $row gate CKI] end]
    foreach x1 [list $sx [expr {-$inner}]] x2 [list $inner [expr {-$sx}]] {
        rect m2 [expr {$x1 - 0.25}] [expr {$y - 0.15}] [expr {$x2 + 0.25}] [expr {$y + 0.15}]
    }
    foreach x [list $sx [expr {-$sx}]] {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    extend CKI $y
}
lassign $reach(CKI) bottom top
rect m3 [expr {-$sx - 0.165}] [expr {$bottom - 0.25}] [expr {-$sx + 0.165}] [expr {$top + 0.25}]

# STRAPS
# The tail contacts of each trim line share a strap over the line.
foreach key [array names strap_x] {
    set y $strap_level($key)
    set xs $strap_x($key)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]
    foreach x $xs {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# XP and XN straps are mirror images. Each runs from its own trim side to its farthest drain in the
# pairs, and the trunk drops onto it. XP keeps to the upper edge of the band on the left and to the
# lower edge on the right, and XN the reverse, so that every drain on the near side of the band
# reaches its strap directly and the straps stay 1.6 um apart. XP changes sides on metal2 at the
# axis, where both rows have taps, and XN crosses it there on metal3.
set xp_x1 [expr {min([tcl::mathfunc::min {*}$gap_x(XP)], -[tcl::mathfunc::max {*}$gap_x(XN)])}]
set xp_x2 [expr {max([tcl::mathfunc::max {*}$gap_x(XP)], -[tcl::mathfunc::min {*}$gap_x(XN)])}]
set low $strap_y(lo)
set high $strap_y(hi)
set middle [expr {($low + $high) / 2.0}]
rect m2 [expr {$xp_x1 - 0.25}] [expr {$high - 0.15}] 0.15 [expr {$high + 0.15}]
rect m2 -0.15 [expr {$low - 0.15}] 0.15 [expr {$high + 0.15}]
rect m2 -0.15 [expr {$low - 0.15}] [expr {$xp_x2 + 0.25}] [expr {$low + 0.15}]
rect m2 [expr {-$xp_x2 - 0.25}] [expr {$low - 0.15}] -0.55 [expr {$low + 0.15}]
rect m2 0.55 [expr {$high - 0.15}] [expr {-$xp_x1 + 0.25}] [expr {$high + 0.15}]
foreach {x y} [list -0.8 $low 0.8 $high] {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {min($y, $middle) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $middle) + 0.2}]
}
rect m3 -1.0 [expr {$middle - 0.2}] 1.0 [expr {$middle + 0.2}]
foreach net {XP XN} x1 [list $xp_x1 [expr {-$xp_x2}]] {
    set tx [column_x $net]
    set y [strap_at $net $tx]
    rect via2 [expr {$tx - 0.14}] [expr {$y - 0.14}] [expr {$tx + 0.14}] [expr {$y + 0.14}]
    extend $net $y
    set label_at($net) [list [expr {$x1 + 1.0}] [strap_at $net $x1]]
}

# WELLS
# The pockets are isolated p-wells inside one deep n-well, whose n-well ring and strips hold the
# precharge pfets and run on into the stage's pfet well.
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
set holes {}
foreach pocket {pocket_t pocket_tl pocket_s pocket_tr} { lappend holes [bounds $pocket 0.4] }
set dx1 1e9
set dy1 1e9
set dx2 -1e9
set dy2 -1e9
foreach hole $holes {
    lassign $hole x1 y1 x2 y2
    set dx1 [expr {min($dx1, $x1 - 1.03)}]
    set dy1 [expr {min($dy1, $y1 - 1.03)}]
    set dx2 [expr {max($dx2, $x2 + 1.03)}]
    set dy2 [expr {max($dy2, $y2 + 1.03)}]
}
rect dnwell $dx1 $dy1 $dx2 $dy2
lassign [bounds nwell 0.18] px1 py1 px2 py2
set nx1 [expr {min($dx1 - 0.4, $px1)}]
set nx2 [expr {max($dx2 + 0.4, $px2)}]
rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
rect nwell [expr {$dx2 - 1.03}] $dy2 [expr {$dx2 + 0.4}] $py1
rect nwell [expr {$dx1 - 0.4}] $dy2 [expr {$dx1 + 1.03}] $py1
rect nwell $nx1 $py1 $nx2 $py2
foreach name {nwell_code nwell_pass_b nwell_pass_a} {
    rect nwell {*}[bounds $name 0.18]
}
foreach hole $holes {
    lassign $hole x1 y1 x2 y2
    box [u $x1] [u $y1] [u $x2] [u $y2]
    erase nwell
    paint pwell
}

# BIAS CAPACITOR
# Beside the capacitor, the bottom plate drops onto the VSS track over the first tail row and the top
# plate onto the IBIAS track under the second, so that neither crosses a column.
lassign [lindex $rows [lsearch -index 0 $rows tail0]] row tail_y
set cap_x1 [expr {-$cbias_w / 2.0}]
set cap_y1 $tail_y
set cap_x2 [expr {$cap_x1 + $cbias_w}]
set cap_y2 [expr {$cap_y1 + $cbias_l}]
rect m3 [expr {$cap_x1 - 0.14}] [expr {$cap_y1 - 0.14}] [expr {$cap_x2 + 0.14}] [expr {$cap_y2 + 0.14}]
rect mimcap $cap_x1 $cap_y1 $cap_x2 $cap_y2
rect mimcc [expr {$cap_x1 + 0.5}] [expr {$cap_y1 + 0.5}] [expr {$cap_x2 - 0.5}] [expr {$cap_y2 - 0.5}]
rect m4 [expr {$cap_x1 + 0.4}] [expr {$cap_y1 + 0.4}] [expr {$cap_x2 - 0.4}] [expr {$cap_y2 - 0.4}]
set x [expr {$cap_x2 + 0.8}]
set y $track(tail0,u,VSS)
rect m3 $cap_x2 [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
set x [expr {$cap_x2 + 1.8}]                ;# the top plate's metal3 clears the capacitor by 1.34 um
set y $track(tail1,d,IBIAS)
rect m4 [expr {$cap_x2 - 1.0}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]

# GUARD RING
# The ring runs 1.6 um below the lowest track.
set ring_x1 [expr {[column_x [lindex $left_nets end]] - 1.5}]
set ring_x2 [expr {[column_x [lindex $spine_nets end]] + 1.5}]
set lowest [tcl::mathfunc::min {*}[lmap {key y} [array get track] {set y}]]
set ring_y1 [expr {$lowest - 1.6}]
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
set vss_x [column_x VSS]
rect m2 [expr {$vss_x - 0.25}] [expr {$ring_mid - 0.15}] [expr {$vss_x + 0.25}] [expr {$ring_mid + 0.15}]
rect via1 [expr {$vss_x - 0.13}] [expr {$ring_mid - 0.13}] [expr {$vss_x + 0.13}] [expr {$ring_mid + 0.13}]
rect via2 [expr {$vss_x - 0.14}] [expr {$ring_mid - 0.14}] [expr {$vss_x + 0.14}] [expr {$ring_mid + 0.14}]
extend VSS $ring_mid

# SPINE
# The trunks are as narrow as the via2 enclosure allows, to keep capacitance off the drain nodes.
foreach net [concat $spine_nets $left_nets [dict keys $trunk]] {
    lassign $reach($net) y1 y2
    set x [column_x $net]
    set half [expr {[dict exists $trunk $net] ? 0.165 : 0.2}]
    rect m3 [expr {$x - $half}] [expr {min($y1 - 0.25, $y2 - 0.55)}] [expr {$x + $half}] [expr {$y2 + 0.25}]
}

# PORTS AND LABELS
foreach net {VDD VSS CKI SNS_P SNS_N TH_P TH_N TRIM3 TRIM2 TRIM1 TRIM0 CAL IBIAS} {
    set x [column_x $net]
    set y2 [expr {[lindex $reach($net) 1] + 0.25}]
    box [u [expr {$x - 0.2}]] [u [expr {$y2 - 0.4}]] [u [expr {$x + 0.2}]] [u $y2]
    label $net c metal3
    port make
}
foreach net {LAT_P LAT_N REGEN_P REGEN_N} {
    set x [column_x $net]
    set y [expr {[lindex $reach($net) 1] + 0.05}]
    box [u [expr {$x - 0.165}]] [u [expr {$y - 0.2}]] [u [expr {$x + 0.165}]] [u $y]
    label $net c metal3
    if {$net in {LAT_P LAT_N}} { port make }
}
foreach net {XP XN} {
    lassign $label_at($net) x y
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c metal2
}

select top cell
file mkdir build/gds
gds write build/gds/$cell_name.gds
quit -noprompt
