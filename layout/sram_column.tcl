# =============================================================================
# sram_column.tcl: drawn bit column of the 16 x 16 SRAM
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
set input_w       4.0
set input_l       0.26
set input_ng      8
set latch_w       8.0
set latch_l       0.4
set latch_ng      8
set hold_w        2.0
set hold_l        0.26
set hold_ng       2

set pitch         3.90
set cell_height   2.45
set word_lines    16

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------
# Every shape is given in the frame of the part being drawn: x from the
# column centre line, y from the part's origin, with y mirrored when flip is 1.
set origin_x [expr {$pitch / 2.0}]
set origin_y 0.0
set flip     0

proc place {y mirror} {
    global origin_y flip
    set origin_y $y
    set flip $mirror
}

proc rect {layer x1 y1 x2 y2} {
    global origin_x origin_y flip
    if {$flip} {
        set ya [expr {$origin_y - $y2}]
        set yb [expr {$origin_y - $y1}]
    } else {
        set ya [expr {$origin_y + $y1}]
        set yb [expr {$origin_y + $y2}]
    }
    set xa [expr {$origin_x + $x1}]
    set xb [expr {$origin_x + $x2}]
    box values [format %.3fum $xa] [format %.3fum $ya] [format %.3fum $xb] [format %.3fum $yb]
    paint $layer
}

# square cut of side size centred on (x, y)
proc cut {layer x y {size 0.16}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {x y} { cut via1 $x $y 0.20 }

proc text {name layer x y} {
    global origin_x origin_y flip
    set yy [expr {$flip ? $origin_y - $y : $origin_y + $y}]
    set xx [expr {$origin_x + $x}]
    box values [format %.3fum $xx] [format %.3fum $yy] [format %.3fum $xx] [format %.3fum $yy]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# -----------------------------------------------------------------------------
# Bitcell
# -----------------------------------------------------------------------------
# Mirrored pairs share the n-well tap at local y = cell_height, and the
# wordline edges of two pairs face each other at local y = 0. With dummy set,
# every node is tied to vss and only the well tap stays on vdd.
proc bitcell {dummy} {
    global cell_height pitch
    set h $cell_height
    set edge [expr {$pitch / 2.0}]

    # diffusion
    rect ndiff -1.40 0.46 -1.10 0.76
    rect ndiff -1.10 0.46 -0.83 0.61
    rect ndiff -0.83 0.46  0.83 0.86
    rect ndiff  0.83 0.46  1.10 0.61
    rect ndiff  1.10 0.46  1.40 0.76
    rect pdiff -0.89 1.79 -0.59 2.09
    rect pdiff -0.59 1.79 -0.15 1.94
    rect pdiff -0.15 1.79  0.15 2.09
    rect pdiff  0.15 1.79  0.59 1.94
    rect pdiff  0.59 1.79  0.89 2.09
    rect nwell -1.34 1.30 1.34 $h
    rect nsd   -1.10 2.30 1.10 $h
    rect psd   -1.91 0.00 -1.61 $h
    rect psd    1.61 0.00  1.91 $h

    # gates
    rect poly -1.03  0.09 -0.90 0.79
    rect poly -1.115 0.09 -0.815 0.39
    rect poly  0.90  0.09  1.03 0.79
    rect poly  0.815 0.09  1.115 0.39
    rect poly -0.405 0.28 -0.275 1.40
    rect poly -0.52  1.40 -0.19 1.70
    rect poly -0.52  1.70 -0.22 2.12
    rect poly  0.275 0.28  0.405 1.61
    rect poly  0.19  0.96  0.49 1.26
    rect poly  0.22  1.61  0.52 2.12

    # contacts
    cut ndc -1.25 0.61
    cut ndc -0.68 0.66
    cut ndc  0.00 0.66
    cut ndc  0.68 0.66
    cut ndc  1.25 0.61
    cut pdc -0.74 1.94
    cut pdc  0.00 1.94
    cut pdc  0.74 1.94
    cut pc  -0.965 0.24
    cut pc   0.965 0.24
    cut pc   0.34 1.11
    cut pc  -0.34 1.55
    foreach x {-0.80 -0.40 0.00 0.40 0.80} {
        rect nsc [expr {$x - 0.08}] 2.37 [expr {$x + 0.08}] $h
    }
    cut psc -1.76 1.20
    cut psc  1.76 1.20

    # first metal
    if {$dummy} {
        rect m1 -$edge 0.135 $edge 0.345
        rect m1 -1.395 0.135 -1.005 0.74
        rect m1  1.005 0.135  1.395 0.74
        rect m1 -0.82 0.135 -0.60 2.07
        rect m1  0.60 0.135  0.82 2.07
        rect m1 -0.20 0.135  0.20 0.775
        rect m1 -0.13 1.68   0.13 2.07
        foreach x {-1.76 0.00 1.76} { via $x 0.24 }
    } else {
        rect m1 -$edge 0.16 $edge 0.32
        rect m1 -1.395 0.50 -1.005 0.74
        rect m1  1.005 0.50  1.395 0.74
        rect m1 -0.82 0.53 -0.60 2.07
        rect m1  0.60 0.53  0.82 2.07
        rect m1 -0.20 0.545 0.20 0.775
        rect m1 -0.13 1.86  0.13 2.45
        via -1.25 0.62
        via  1.25 0.62
    }
    rect m1 -0.82 0.98 0.42 1.24
    rect m1 -0.42 1.42 0.82 1.68
    rect m1 -1.00 2.32 1.00 $h
    rect m1 -1.905 1.00 -1.615 1.40
    rect m1  1.615 1.00  1.905 1.40
    via  0.00 0.66
    via -1.76 1.20
    via  1.76 1.20
    rect via1 -0.72 2.35 -0.52 $h
    rect via1  0.52 2.35  0.72 $h

    # second metal
    foreach x {-1.76 -1.25 -0.62 0.00 0.62 1.25 1.76} {
        rect m2 [expr {$x - 0.10}] 0.0 [expr {$x + 0.10}] $h
    }
}

# -----------------------------------------------------------------------------
# Periphery primitives
# -----------------------------------------------------------------------------
# A strip is one vertical diffusion with horizontal gate fingers, drawn upward
# from y. Elements: {c LANE} is a contact row whose first-metal stub reaches a
# second-metal lane at x = LANE (none: no lane); {g L TO} is a finger of
# length L whose poly runs out to x = TO (none: the plain end caps). Two
# fingers in a row share their diffusion with no contact. The centres of the
# rows are left in strip_rows. A strip narrower than a contact gets wider
# pads at its contacts, set 0.14 um from the gates so that the poly end caps
# clear the pads by Gat.d.
proc strip {kind xc w y elements} {
    global strip_rows
    set strip_rows {}
    set half [expr {$w / 2.0}]
    set left [expr {$xc - $half}]
    set right [expr {$xc + $half}]
    set count [expr {max(1, int(($w - 0.14 + 0.18 + 1e-6) / 0.34))}]
    set first [expr {$xc - ($count - 1) * 0.17}]
    set previous none
    set top $y
    set gap [expr {$w < 0.30 ? 0.14 : 0.11}]
    foreach element $elements {
        set type [lindex $element 0]
        if {$type eq "c"} {
            set bottom [expr {$previous eq "none" ? $top + 0.07 : $top + $gap}]
            set centre [expr {$bottom + 0.08}]
            if {$w < 0.30} {
                rect [expr {$kind eq "n" ? "ndiff" : "pdiff"}] [expr {$xc - 0.15}] [expr {$centre - 0.15}] [expr {$xc + 0.15}] [expr {$centre + 0.15}]
            }
            for {set i 0} {$i < $count} {incr i} {
                cut [expr {$kind eq "n" ? "ndc" : "pdc"}] [expr {$first + 0.34 * $i}] $centre
            }
            set lane [lindex $element 1]
            set from [expr {min($left, $xc - 0.15)}]
            set to [expr {max($right, $xc + 0.15)}]
            if {$lane ne "" && $lane ne "none"} {
                set from [expr {min($from, $lane - 0.145)}]
                set to [expr {max($to, $lane + 0.145)}]
                via $lane $centre
                if {abs(abs($lane) - 1.76) < 0.01} { substrate_tie $lane $centre }
            }
            set half_height [expr {max(0.105, 0.046 / ($to - $from))}]
            rect m1 $from [expr {$centre - $half_height}] $to [expr {$centre + $half_height}]
            lappend strip_rows $centre
            set top [expr {$centre + 0.08}]
        } else {
            set length [lindex $element 1]
            set bottom [expr {$previous eq "c" ? $top + $gap : $top + 0.18}]
            set reach [lindex $element 2]
            set from [expr {$left - 0.18}]
            set to [expr {$right + 0.18}]
            if {$reach ne "" && $reach ne "none"} {
                if {$reach < $xc} { set from [expr {$reach - 0.10}] } else { set to [expr {$reach + 0.10}] }
            }
            rect poly $from $bottom $to [expr {$bottom + $length}]
            lappend strip_rows [expr {$bottom + $length / 2.0}]
            set top [expr {$bottom + $length}]
        }
        set previous $type
    }
    set top [expr {$top + 0.07}]
    rect [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $left $y $right $top
    return $top
}

# height of a strip without drawing it
proc strip_height {w elements} {
    set previous none
    set height 0.0
    set gap [expr {$w < 0.30 ? 0.14 : 0.11}]
    foreach element $elements {
        if {[lindex $element 0] eq "c"} {
            set height [expr {$height + ($previous eq "none" ? 0.07 : $gap) + 0.16}]
        } else {
            set height [expr {$height + ($previous eq "c" ? $gap : 0.18) + [lindex $element 1]}]
        }
        set previous [lindex $element 0]
    }
    return [expr {$height + 0.07}]
}

# strip whose top lies at y_cursor; the cursor moves below it by gap
proc strip_down {kind xc w gap elements} {
    global y_cursor
    set bottom [expr {$y_cursor - [strip_height $w $elements]}]
    strip $kind $xc $w $bottom $elements
    set y_cursor [expr {$bottom - $gap}]
    return $bottom
}

# the entry of a list nearest to a value
proc nearest {values target} {
    set best [lindex $values 0]
    foreach value $values { if {abs($value - $target) < abs($best - $target)} { set best $value } }
    return $best
}

# centres of the fingers whose poly runs out to x = reach
proc finger_rows {elements rows reach} {
    set found {}
    foreach element $elements row $rows {
        if {[lindex $element 0] eq "g" && [lindex $element 2] == $reach} { lappend found $row }
    }
    return $found
}

# poly contact with its first-metal pad
proc gate_pad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
    rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

# poly contact straight up to a lane
proc gate_via {x y} {
    gate_pad $x $y
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.22}] [expr {$x + 0.105}] [expr {$y + 0.22}]
    via $x $y
}

proc spine {x y1 y2} { rect poly [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2 }
proc lane {x y1 y2} { rect m2 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2 }
proc lane3 {x y1 y2} { rect m3 [expr {$x - 0.10}] $y1 [expr {$x + 0.10}] $y2 }
proc wire {x1 y1 x2 y2} { rect m1 $x1 $y1 $x2 $y2 }

# poly contact up to a third-metal lane
proc gate_stack {x y} {
    gate_via $x $y
    rect m2 [expr {$x - 0.10}] [expr {$y - 0.36}] [expr {$x + 0.10}] [expr {$y + 0.36}]
    cut via2 $x $y 0.20
}

# first metal to third metal at one point
proc stack {x y} {
    via $x $y
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    cut via2 $x $y 0.20
}

# horizontal first-metal jumper between two lanes, with both vias
proc jumper {x1 x2 y} {
    wire [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.105}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.105}]
    via $x1 $y
    via $x2 $y
}

# n-well tap row tied to the lane at x = 0
proc well_tap {y} {
    rect nsd -1.00 $y 1.00 [expr {$y + 0.30}]
    foreach x {-0.80 -0.40 0.00 0.40 0.80} { cut nsc $x [expr {$y + 0.15}] }
    wire -1.00 [expr {$y + 0.045}] 1.00 [expr {$y + 0.255}]
    via 0 [expr {$y + 0.15}]
}

# substrate tie under a shield, where a first-metal stub lands on it
set ties {}
proc substrate_tie {x y} {
    global ties
    cut psc $x $y
    lappend ties $y
}

# substrate tap strips under the shields, tied to them about every 2.4 um
proc substrate_strips {y1 y2} {
    global ties
    foreach x {-1.76 1.76} {
        rect psd [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        lane $x $y1 $y2
    }
    for {set y [expr {$y1 + 0.6}]} {$y < $y2 - 0.4} {set y [expr {$y + 2.4}]} {
        set free 1
        foreach tie $ties { if {abs($tie - $y) < 0.9} { set free 0 } }
        if {!$free} continue
        foreach x {-1.76 1.76} {
            cut psc $x $y
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.20}] [expr {$x + 0.145}] [expr {$y + 0.20}]
            via $x $y
        }
    }
}

# -----------------------------------------------------------------------------
# Column
# -----------------------------------------------------------------------------
load sram_column
snap internal
drc off
box 0 0 0 0
select top cell

# Array: slot 0 is the bottom dummy, slots 1 to 16 hold rows 15 down to 0,
# slot 17 the top dummy. Odd slots are mirrored so that pairs share a tap.
for {set slot 0} {$slot < $word_lines + 2} {incr slot} {
    if {$slot % 2} {
        place [expr {($slot + 1) * $cell_height}] 1
    } else {
        place [expr {$slot * $cell_height}] 0
    }
    bitcell [expr {$slot == 0 || $slot == $word_lines + 1}]
    if {$slot >= 1 && $slot <= $word_lines} {
        text wl[expr {$word_lines - $slot}] m1 [expr {0.05 - $pitch / 2.0}] 0.24
    }
}

place 0 0
text bl  m2 -1.25 [expr {9 * $cell_height + 1.2}]
text blb m2  1.25 [expr {9 * $cell_height + 1.2}]
text vdd m2 -0.62 [expr {9 * $cell_height + 1.2}]
text vss m2  0.00 [expr {9 * $cell_height + 1.2}]

# -----------------------------------------------------------------------------
# Sense amplifier
# -----------------------------------------------------------------------------
# Second-metal lanes below the array, in um from the centre line: bitlines
# at -1.25 and 1.25 down to the input pair, then sense_q and sense_qb;
# fall_q and fall_qb at -0.41 and 0.41; tail, then vvp,
# at 0; vss shields at -1.76 and 1.76. On third metal sae runs down the
# centre line and vvp over both shields, so that each couples to both sides
# alike.
place 0 0
set y_cursor -0.90

# fingers of one device in a row: source, gate, drain, gate, source ...
proc group {count length reach source drain} {
    set elements [list [list c $source]]
    for {set i 0} {$i < $count} {incr i} {
        lappend elements [list g $length $reach] [list c [expr {$i % 2 ? $source : $drain}]]
    }
    return $elements
}

# dummy finger on its own diffusion, with drain, source and gate on vss; the
# gate reaches x = reach, the outer row at index outer takes it, and the rows
# run to the shield on the other side
proc dummy_down {width length reach gap outer} {
    global strip_rows
    set shield [expr {$reach < 0 ? 1.76 : -1.76}]
    strip_down n 0 $width $gap [list [list c $shield] [list g $length $reach] [list c $shield]]
    set y [lindex $strip_rows 1]
    set tie [lindex $strip_rows $outer]
    gate_pad $reach $y
    wire [expr {$reach - 0.08}] [expr {min($y, $tie) - 0.105}] [expr {$reach + 0.08}] [expr {max($y, $tie) + 0.105}]
    wire [expr {min($reach - 0.08, 0.0)}] [expr {$tie - 0.105}] [expr {max($reach + 0.08, 0.0)}] [expr {$tie + 0.105}]
}

# tail, one finger on each side so that sae reaches both fall nodes alike
set tail {{c -1.76} {g 0.13 -0.96} {c 0} {g 0.13 0.96} {c 1.76}}
strip_down n 0 1.0 0.60 $tail
set sae_y [expr {[lindex $strip_rows 4] + 0.44}]
spine -0.96 [lindex $strip_rows 1] $sae_y
spine  0.96 [lindex $strip_rows 3] $sae_y
gate_pad -0.96 $sae_y
gate_pad  0.96 $sae_y
wire -1.04 [expr {$sae_y - 0.13}] 1.04 [expr {$sae_y + 0.13}]
stack -0.55 $sae_y
stack  0.55 $sae_y
set tail_y [lindex $strip_rows 2]

# input pair, A B B A then B A A B on two diffusions, so that fall_q and
# fall_qb see the same drain area and each dummy faces one side
set input_finger [expr {$input_w / $input_ng}]
set a_finger [list g $input_l 0.83]
set b_finger [list g $input_l -0.83]
set first {{c -0.41}}
set second {{c 0.41}}
for {set k 0} {$k < $input_ng / 4} {incr k} {
    lappend first $a_finger {c 0} $b_finger {c 0.41} $b_finger {c 0} $a_finger {c -0.41}
    lappend second $b_finger {c 0} $a_finger {c -0.41} $a_finger {c 0} $b_finger {c 0.41}
}
dummy_down $input_finger $input_l -0.83 0.21 2
set input_cover [expr {[lindex $strip_rows 2] + 0.145}]
set a_rows {}
set b_rows {}
set rows {}
foreach elements [list $first $second] {
    strip_down n 0 $input_finger 0.21 $elements
    lappend a_rows {*}[finger_rows $elements $strip_rows 0.83]
    lappend b_rows {*}[finger_rows $elements $strip_rows -0.83]
    lappend rows {*}$strip_rows
}
set y_cursor [expr {$y_cursor + 0.21 - 0.60}]
dummy_down $input_finger $input_l 0.83 0.60 0
set fingers [lsort -real [concat $a_rows $b_rows]]
set input_mid [expr {([lindex $fingers 0] + [lindex $fingers end]) / 2.0}]
spine  0.83 [lindex $fingers 0] [lindex $fingers end]
spine -0.83 [lindex $fingers 0] [lindex $fingers end]
set blb_y [nearest $a_rows $input_mid]
set bl_y [nearest $b_rows $input_mid]
gate_pad -0.83 $bl_y
gate_pad  0.83 $blb_y
wire -1.395 [expr {$bl_y - 0.105}] -0.75 [expr {$bl_y + 0.105}]
wire  0.75 [expr {$blb_y - 0.105}] 1.395 [expr {$blb_y + 0.105}]
via -1.25 $bl_y
via  1.25 $blb_y
set rows [lsort -real $rows]
set input_top [lindex $rows end]
set input_bottom [lindex $rows 0]
set bitline_end [expr {min($bl_y, $blb_y) - 0.145}]
lane -1.25 $bitline_end 0
lane  1.25 $bitline_end 0
lane  0 $input_bottom [expr {$tail_y + 0.145}]

# latch pair, two-finger units A B B A then B A A B, each on its own
# diffusion so that both sides have the same source and drain areas and
# each dummy faces one side
set latch_finger [expr {$latch_w / $latch_ng}]
set a_unit [group 2 $latch_l 1.25 -0.41 -1.25]
set b_unit [group 2 $latch_l -1.25 0.41 1.25]
set units {}
for {set k 0} {$k < $latch_ng / 4} {incr k} {
    if {$k % 2} {
        lappend units $b_unit $a_unit $a_unit $b_unit
    } else {
        lappend units $a_unit $b_unit $b_unit $a_unit
    }
}
set a_rows {}
set b_rows {}
set latch_top $y_cursor
dummy_down $latch_finger $latch_l -1.25 0.21 2
foreach elements $units {
    strip_down n 0 $latch_finger 0.21 $elements
    lappend a_rows {*}[finger_rows $elements $strip_rows 1.25]
    lappend b_rows {*}[finger_rows $elements $strip_rows -1.25]
}
dummy_down $latch_finger $latch_l 1.25 0.21 0
set latch_bottom [expr {$y_cursor + 0.21}]
set fingers [lsort -real [concat $a_rows $b_rows]]
spine  1.25 [lindex $fingers 0] [lindex $fingers end]
spine -1.25 [lindex $fingers 0] [lindex $fingers end]
set latch_mid [expr {($latch_top + $latch_bottom) / 2.0}]
set latch_a_y [nearest $a_rows $latch_mid]
set latch_b_y [nearest $b_rows $latch_mid]
set latch_gate_top [expr {max($latch_a_y, $latch_b_y) + 0.145}]
gate_via  1.25 $latch_a_y
gate_via -1.25 $latch_b_y

# vvp well
set well_top [expr {$latch_bottom - 0.40}]
well_tap [expr {$well_top - 0.54}]
set vvp_top [expr {$well_top - 0.39}]
set y_cursor [expr {$well_top - 0.79}]

# hold pair, A B then B A, each side with two end drains
set hold_finger [expr {$hold_w / $hold_ng}]
set hold_a [list g $hold_l 1.25]
set hold_b [list g $hold_l -1.25]
set a_rows {}
set b_rows {}
for {set k 0} {$k < $hold_ng / 2} {incr k} {
    foreach elements [list [list {c -1.25} $hold_a {c 0} $hold_b {c 1.25}] [list {c 1.25} $hold_b {c 0} $hold_a {c -1.25}]] {
        strip_down p 0 $hold_finger 0.21 $elements
        lappend a_rows {*}[finger_rows $elements $strip_rows 1.25]
        lappend b_rows {*}[finger_rows $elements $strip_rows -1.25]
    }
}
set fingers [lsort -real [concat $a_rows $b_rows]]
spine  1.25 [lindex $fingers 0] [lindex $fingers end]
spine -1.25 [lindex $fingers 0] [lindex $fingers end]
set hold_mid [expr {([lindex $fingers 0] + [lindex $fingers end]) / 2.0}]
gate_via  1.25 [nearest $a_rows $hold_mid]
gate_via -1.25 [nearest $b_rows $hold_mid]

# reset devices, sae spines on both sides
strip_down p 0 0.5 0.21 {{c -1.25} {g 0.13 -0.71} {c 0} {g 0.13 0.71} {c 1.25}}
set reset_left [lindex $strip_rows 1]
set reset_right [lindex $strip_rows 3]
set sense_end [lindex $strip_rows 0]
strip_down p 0 0.3 0.21 {{c -0.41} {g 0.13 -0.71} {c 0} {g 0.13 0.71} {c 0.41}}
set fall_end [lindex $strip_rows 0]
set sae_low [expr {$fall_end - 0.60}]
spine -0.71 $sae_low $reset_left
spine  0.71 $sae_low $reset_right
gate_pad -0.71 $sae_low
gate_pad  0.71 $sae_low
wire -0.79 [expr {$sae_low - 0.13}] 0.79 [expr {$sae_low + 0.13}]
stack -0.55 $sae_low
stack  0.55 $sae_low

# sae runs down the centre line, clear of both fall and sense lanes
foreach y [list $sae_low $sae_y] {
    rect m3 -0.695 [expr {$y - 0.105}] 0.695 [expr {$y + 0.105}]
}
lane3 0 [expr {$sae_low - 0.105}] [expr {$sae_y + 0.105}]
lane -1.25 [expr {$sense_end - 0.145}] $latch_top
lane  1.25 [expr {$sense_end - 0.145}] $latch_top
lane -0.41 [expr {$fall_end - 0.145}] $input_cover
lane  0.41 [expr {$fall_end - 0.145}] $input_cover
lane  0 [expr {$fall_end - 0.145}] [expr {$vvp_top + 0.145}]
text sae m3 0 [expr {$sae_low + 1.0}]
set y_cursor [expr {$sae_low - 0.40}]

# -----------------------------------------------------------------------------
# Output buffers
# -----------------------------------------------------------------------------
# buffer_q and buffer_qb leave on -0.41 and 0.41 and reach the second
# stage gates on -0.84 and 0.84; q_n and qb_n rise to third metal.
# first stage pull-ups
set buffer_p {{c -0.41} {g 0.13 -1.25} {c 0} {g 0.13 1.25} {c 0.41}}
set bottom [strip_down p 0 0.8 0.80 $buffer_p]
set rows $strip_rows
gate_via -1.25 [lindex $rows 1]
gate_via  1.25 [lindex $rows 3]
set turn_high [expr {$bottom - 0.30}]
jumper -0.41 -0.84 $turn_high
jumper  0.41  0.84 $turn_high
lane -0.41 [expr {$turn_high - 0.145}] [expr {[lindex $rows 0] + 0.145}]
lane  0.41 [expr {$turn_high - 0.145}] [expr {[lindex $rows 4] + 0.145}]

# second stage pull-ups
set output_p {{c -0.41} {g 0.13 -0.84} {c 0} {g 0.13 0.84} {c 0.41}}
set bottom [strip_down p 0 0.3 0.62 $output_p]
set rows $strip_rows
gate_via -0.84 [lindex $rows 1]
gate_via  0.84 [lindex $rows 3]
set q_n_high [lindex $rows 0]
set qb_n_high [lindex $rows 4]
lane 0 [expr {[lindex $rows 2] - 0.145}] $fall_end
set well_bottom [expr {$bottom - 0.31}]
rect nwell -1.34 $well_bottom 1.34 $well_top

# second stage pull-downs
set bottom [strip_down n 0 0.8 0.80 $output_p]
set rows $strip_rows
gate_via -0.84 [lindex $rows 1]
gate_via  0.84 [lindex $rows 3]
set vss_high [lindex $rows 2]
lane -0.41 [expr {[lindex $rows 0] - 0.145}] [expr {$q_n_high + 0.145}]
lane  0.41 [expr {[lindex $rows 3] - 0.145}] [expr {$qb_n_high + 0.145}]
set q_n_y [lindex $rows 1]
set qb_n_y [lindex $rows 3]
cut via2 -0.41 $q_n_y 0.20
cut via2  0.41 $qb_n_y 0.20
rect m3 -1.35 [expr {$q_n_y - 0.105}] -0.265 [expr {$q_n_y + 0.105}]
rect m3  0.265 [expr {$qb_n_y - 0.105}] 1.35 [expr {$qb_n_y + 0.105}]
set turn_low [expr {$bottom - 0.36}]
jumper -0.84 -0.41 $turn_low
jumper  0.84  0.41 $turn_low
lane -0.84 [expr {$turn_low - 0.145}] [expr {$turn_high + 0.145}]
lane  0.84 [expr {$turn_low - 0.145}] [expr {$turn_high + 0.145}]

# first stage pull-downs
set bottom [strip_down n 0 0.2 0.30 $buffer_p]
set rows $strip_rows
gate_via -1.25 [lindex $rows 1]
gate_via  1.25 [lindex $rows 3]
lane -0.41 [expr {[lindex $rows 0] - 0.145}] [expr {$turn_low + 0.145}]
lane  0.41 [expr {[lindex $rows 4] - 0.145}] [expr {$turn_low + 0.145}]
lane -1.25 [expr {[lindex $rows 1] - 0.145}] $sense_end
lane  1.25 [expr {[lindex $rows 1] - 0.145}] $sense_end

# vss lane to the shields
set vss_tie [expr {$bottom - 0.25}]
wire -1.905 [expr {$vss_tie - 0.105}] 1.905 [expr {$vss_tie + 0.105}]
foreach x {-1.76 0 1.76} { via $x $vss_tie }
substrate_tie -1.76 $vss_tie
substrate_tie  1.76 $vss_tie
set y_cursor [expr {$bottom - 0.60}]

# -----------------------------------------------------------------------------
# Output latch
# -----------------------------------------------------------------------------
# dq on -0.41 and dq_n on 0.41; q_n, qb_n and rst_n on third metal at
# -1.25, 1.25 and 0.84; dq and dq_n reach gates from -0.84 and 0.84.
# clear pull-downs, three in series
set clear_n [list {c 0.41} {g 0.13 -1.25} {g 0.13 0.84} {g 0.13 -0.84} {c 0}]
set bottom [strip_down n 0 0.6 0.60 $clear_n]
set rows $strip_rows
gate_stack -1.25 [lindex $rows 1]
gate_stack  0.84 [lindex $rows 2]
gate_via -0.84 [lindex $rows 3]
set rst_n_high [lindex $rows 2]
set dq_n_high [lindex $rows 0]
set dq_gate_high [lindex $rows 3]
lane 0 [expr {[lindex $rows 4] - 0.145}] [expr {$vss_high + 0.145}]
set turn [expr {$bottom - 0.30}]
jumper -0.84 -0.41 $turn
lane -0.84 [expr {$turn - 0.145}] [expr {$dq_gate_high + 0.145}]
set dq_high $turn

# set pull-downs, two widths joined at set_stack
set bottom [strip_down n 0 0.6 0.21 {{c none} {g 0.13 1.25} {c -0.41}}]
set rows $strip_rows
gate_stack 1.25 [lindex $rows 1]
set stack_high [lindex $rows 0]
set bottom [strip_down n 0 0.8 0.40 {{c 0} {g 0.13 0.84} {c none}}]
set rows $strip_rows
rect m1 -0.30 [expr {[lindex $rows 2] - 0.105}] 0.30 [expr {$stack_high + 0.105}]
gate_via 0.84 [lindex $rows 1]
set dq_n_gate [lindex $rows 1]
set vss_low [lindex $rows 0]
lane 0 [expr {$vss_low - 0.145}] [expr {$vss_high + 0.145}]
set turn [expr {$bottom - 0.30}]
jumper 0.84 0.41 $turn
jumper -0.84 -0.41 [expr {$turn - 0.50}]
lane 0.84 [expr {$turn - 0.145}] [expr {$dq_n_gate + 0.145}]
set well_top_low [expr {$turn - 0.55}]
set y_cursor [expr {$well_top_low - 0.31}]

# set and clear pull-ups
set set_clear_p [list {c -0.41} {g 0.13 1.25} {c 0} {g 0.13 -1.25} {c 0.41} {g 0.13 0.84} {c 0} {g 0.13 -0.84} {c 0.41}]
set bottom [strip_down p 0 0.3 0.21 $set_clear_p]
set rows $strip_rows
gate_stack  1.25 [lindex $rows 1]
gate_stack -1.25 [lindex $rows 3]
gate_stack  0.84 [lindex $rows 5]
gate_via -0.84 [lindex $rows 7]
lane -0.84 [expr {[lindex $rows 7] - 0.145}] [expr {$turn - 0.50 + 0.145}]
set vvp_high [lindex $rows 6]
lane3 -1.25 [expr {[lindex $rows 3] - 0.145}] [expr {$q_n_y + 0.105}]
lane3  1.25 [expr {[lindex $rows 1] - 0.145}] [expr {$qb_n_y + 0.105}]
lane3  0.84 [expr {[lindex $rows 5] - 0.145}] [expr {$rst_n_high + 0.145}]
text rst_n m3 0.84 [expr {$rst_n_high - 1.0}]

# set loop pull-up, then the well tap
set bottom [strip_down p 0 0.6 0.40 {{c 0} {g 0.13 0.84} {c -0.41}}]
set rows $strip_rows
gate_via 0.84 [lindex $rows 1]
set turn [expr {$bottom - 0.30}]
jumper 0.84 0.41 $turn
lane 0.84 [expr {$turn - 0.145}] [expr {[lindex $rows 1] + 0.145}]
lane 0.41 [expr {$turn - 0.145}] [expr {$dq_n_high + 0.145}]
lane -0.41 [expr {[lindex $rows 2] - 0.145}] [expr {$dq_high + 0.145}]
text dq m2 -0.41 [lindex $rows 2]
set tap_y [expr {$turn - 0.70}]
well_tap $tap_y
set vvp_low [expr {$tap_y + 0.15}]
lane 0 [expr {$vvp_low - 0.145}] [expr {$vvp_high + 0.145}]
cut via2 0 $vvp_low 0.20
set periphery_bottom [expr {$tap_y - 0.60}]
rect nwell -1.34 [expr {$tap_y - 0.24}] 1.34 $well_top_low
substrate_strips $periphery_bottom 0

# -----------------------------------------------------------------------------
# Precharge and write driver
# -----------------------------------------------------------------------------
# These sit past the far end of the array, where the bitlines end, so that no
# lane has to pass them; the bitlines keep equal lengths all the same.
set array_top [expr {($word_lines + 2) * $cell_height}]
well_tap [expr {$array_top + 0.24}]
set vvp_far [expr {$array_top + 0.39}]

# precharge and equaliser between two pre_n spines
set top [strip p 0 0.6 [expr {$array_top + 0.80}] {{c -1.25} {g 0.13 -0.76} {c 0} {g 0.13 -0.76} {c 1.25}}]
set pre_rows $strip_rows
set vvp_end [lindex $strip_rows 2]
set top [strip p 0 0.3 [expr {$top + 0.21}] {{c -1.25} {g 0.13 -0.76} {c 1.25}}]
set equalise_y [lindex $strip_rows 1]

# fingers out to the blb side spine
foreach y [list [lindex $pre_rows 1] [lindex $pre_rows 3] $equalise_y] {
    rect poly 0 [expr {$y - 0.065}] 0.86 [expr {$y + 0.065}]
}

# The bl side takes its gate via above the equaliser and the blb side
# between the precharge fingers, so that each pad faces one contact row of
# its own bitline. A pad beside the equaliser on the blb side would face two
# blb rows and couple pre_n 15% more to blb than to bl.
foreach {x pad low high} [list \
        -0.76 [lindex $strip_rows 2] $equalise_y    [lindex $strip_rows 2] \
         0.76 [lindex $pre_rows 2]   [lindex $pre_rows 1] [lindex $pre_rows 3]] {
    spine $x [lindex $pre_rows 1] [expr {max($pad, $equalise_y)}]
    gate_via $x $pad
    rect poly [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    rect m2 [expr {$x - 0.10}] [expr {$pad - 0.36}] [expr {$x + 0.10}] [expr {$pad + 0.36}]
}
text pre_n m2 -0.76 [lindex $strip_rows 2]

# data inverter
set top [strip p 0 0.6 [expr {$top + 0.21}] {{c 0} {g 0.13 0.71} {c -0.62}}]
set d_low [lindex $strip_rows 1]
set d_n_low [lindex $strip_rows 2]
set vvp_end [lindex $strip_rows 0]
gate_pad 0.71 $d_low
wire 0.56 [expr {$d_low - 0.15}] 0.86 [expr {$d_low + 0.15}]
stack 0.71 $d_low
set well_end [expr {$top + 0.31}]
rect nwell -1.34 $array_top 1.34 $well_end
lane 0 [expr {$vvp_far - 0.145}] [expr {$vvp_end + 0.145}]

set top [strip n 0 0.3 [expr {$well_end + 0.31}] {{c -0.62} {g 0.13 0.71} {c 0}}]
set d_mid [lindex $strip_rows 1]
set vss_low [lindex $strip_rows 2]
gate_pad 0.71 $d_mid
wire 0.56 [expr {$d_mid - 0.15}] 0.86 [expr {$d_mid + 0.15}]
stack 0.71 $d_mid

# write pull-downs, two fingers each, bl side then blb side
set write_bl {{c -1.25} {g 0.13 0.71} {c -0.41} {g 0.13 -0.71} {c 0} {g 0.13 -0.71} {c -0.41} {g 0.13 0.71} {c -1.25}}
set write_blb {{c 1.25} {g 0.13 -0.71} {c 0.41} {g 0.13 0.71} {c 0} {g 0.13 0.71} {c 0.41} {g 0.13 -0.71} {c 1.25}}
set bottom [expr {$top + 0.80}]
set top [strip n 0 0.5 $bottom $write_bl]
set rows $strip_rows
set d_n_high [expr {[lindex $rows 0] - 0.44}]
spine -0.71 $d_n_high [lindex $rows 5]
gate_pad -0.71 $d_n_high
wire -0.79 [expr {$d_n_high - 0.15}] -0.475 [expr {$d_n_high + 0.15}]
via -0.62 $d_n_high
lane -0.62 [expr {$d_n_low - 0.145}] [expr {$d_n_high + 0.145}]
lane -0.41 [expr {[lindex $rows 2] - 0.145}] [expr {[lindex $rows 6] + 0.145}]
set we_y [expr {$top + 0.40}]
spine 0.71 [lindex $rows 1] $we_y
set bl_far [lindex $rows 8]

set top [strip n 0 0.5 [expr {$top + 0.80}] $write_blb]
set rows $strip_rows
spine -0.71 $we_y [lindex $rows 7]
gate_pad -0.71 $we_y
gate_pad  0.71 $we_y
wire -0.79 [expr {$we_y - 0.13}] 0.79 [expr {$we_y + 0.13}]
text we_p m1 0 $we_y
lane 0.41 [expr {[lindex $rows 2] - 0.145}] [expr {[lindex $rows 6] + 0.145}]
set d_high [expr {$top + 0.29}]
spine 0.71 [lindex $rows 3] $d_high
gate_pad 0.71 $d_high
wire 0.56 [expr {$d_high - 0.15}] 0.86 [expr {$d_high + 0.15}]
stack 0.71 $d_high
lane3 0.71 [expr {$d_low - 0.145}] [expr {$d_high + 0.145}]
text d m3 0.71 $d_mid
set blb_far [lindex $rows 8]

# vss lane to the shields
set vss_high [expr {$top + 0.29}]
wire -1.905 [expr {$vss_high - 0.105}] 0.145 [expr {$vss_high + 0.105}]
via -1.76 $vss_high
via 0 $vss_high
substrate_tie -1.76 $vss_high
lane 0 [expr {$vss_low - 0.145}] [expr {$vss_high + 0.145}]
set column_top [expr {$top + 0.80}]
substrate_strips $array_top $column_top

# bitlines, equal length from the input pair to the far end
set bitline_far [expr {max($bl_far, $blb_far) + 0.145}]
lane -1.25 $array_top $bitline_far
lane  1.25 $array_top $bitline_far

# vvp from the far well to the sense amplifier well
# vvp on third metal over both shields, from well to well
foreach y [list $vvp_low $turn_high $vvp_far] {
    cut via2 0 $y 0.20
    rect m3 -1.86 [expr {$y - 0.105}] 1.86 [expr {$y + 0.105}]
}
lane3 -1.76 [expr {$vvp_low - 0.105}] [expr {$vvp_far + 0.105}]
lane3  1.76 [expr {$vvp_low - 0.105}] [expr {$vvp_far + 0.105}]
text vvp m3 1.76 [expr {$array_top / 2.0}]

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
file mkdir build/layout
gds write build/layout/sram_column.gds

quit -noprompt
