# Latch comparator layout

namespace eval comparator {
    variable width 60.0

    # Set the row origins
    variable input_row 3.25
    variable nfet_row_top 8.85
    variable pfet_row 11.22
    variable well_top 13.1

    # Order the gap tracks
    # The left and right nodes sit on either side of strobe, each with its own nand output
    # as the other neighbour, so both see the same coupling.
    variable track
    array set track {q 9.18 left 9.60 strobe 10.02 right 10.44 q_b 10.86}
}

# Paint a rectangle in um
proc comparator::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paint a rectangle and its mirror image
proc comparator::pair {layer x1 y1 x2 y2} {
    variable width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

# Mirror an x coordinate
proc comparator::mirror {x} {
    variable width
    return [expr {$width - $x}]
}

# Draw a diffusion with vertical gates and contact columns
proc comparator::device {painter diffusion contact x1 x2 y channel length gates columns} {
    $painter $diffusion $x1 $y $x2 [expr {$y + $channel}]
    foreach gate $gates {
        set half [expr {$length / 2}]
        $painter poly [expr {$gate - $half}] [expr {$y - 0.13}] [expr {$gate + $half}] [expr {$y + $channel + 0.13}]
    }
    foreach column $columns {
        $painter li [expr {$column - 0.085}] [expr {$y - 0.02}] [expr {$column + 0.085}] [expr {$y + $channel + 0.02}]
        $painter $contact [expr {$column - 0.085}] [expr {$y + 0.06}] [expr {$column + 0.085}] [expr {$y + $channel - 0.06}]
    }
}

# Contact a gate
proc comparator::gate_contact {painter x y {poly_x 0.165} {poly_y 0.135} {li_x 0.165} {li_y 0.115}} {
    $painter poly [expr {$x - $poly_x}] [expr {$y - $poly_y}] [expr {$x + $poly_x}] [expr {$y + $poly_y}]
    $painter li [expr {$x - $li_x}] [expr {$y - $li_y}] [expr {$x + $li_x}] [expr {$y + $li_y}]
    $painter pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Drop a local interconnect to metal 1 contact
proc comparator::mcon {painter x y} {
    $painter mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Drop a metal 1 to metal 2 via
proc comparator::via {painter x y} {
    foreach layer {m1 m2} {
        $painter $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    $painter via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Stack a local interconnect pad up to metal 2
proc comparator::stack {painter x y} {
    $painter li [expr {$x - 0.085}] [expr {$y - 0.115}] [expr {$x + 0.085}] [expr {$y + 0.115}]
    mcon $painter $x $y
    via $painter $x $y
}

# Run a metal 1 track across the gap
proc comparator::track_wire {name x1 x2} {
    variable track
    set y $track($name)
    rect m1 [expr {$x1 - 0.145}] [expr {$y - 0.13}] [expr {$x2 + 0.145}] [expr {$y + 0.13}]
}

# Draw straps, rails and taps
proc comparator::draw_supplies {height} {
    variable well_top
    foreach {x1 x2} {0.5 1.5 58.5 59.5 2.0 3.0 57.0 58.0} {
        rect m2 $x1 0 $x2 $height
    }

    # run the vss rail over the p tap
    rect psd 3.5 1.20 56.5 1.62
    rect li 3.5 1.245 56.5 1.575
    rect psc 3.62 1.325 56.38 1.495
    rect mcon 3.62 1.325 56.38 1.495
    rect m1 0.5 1.15 59.5 1.67
    foreach x {1.0 59.0} {
        via rect $x 1.41
    }

    # run the vdd rail over the n tap
    rect nwell 3.2 10.2 56.8 $well_top
    rect nsd 3.5 12.50 56.5 12.92
    rect li 3.5 12.545 56.5 12.875
    rect nsc 3.62 12.625 56.38 12.795
    rect mcon 3.62 12.625 56.38 12.795
    rect m1 2.0 12.45 58.0 12.97
    foreach x {2.5 57.5} {
        via rect $x 12.71
    }
}

# Draw the tail switch
# It lies across the centre, gate along x, so that both halves see the same switch and
# the strobe line can run straight over its gate.
proc comparator::draw_tail {} {
    rect ndiff 28.0 1.90 32.0 2.63
    rect poly 27.315 2.19 32.685 2.34

    # tie the vss side down to the p tap
    rect li 27.98 1.96 32.02 2.13
    rect li 28.0 1.245 32.0 2.13
    rect ndc 28.06 1.96 31.94 2.13

    # contact the tail side
    rect li 27.98 2.40 32.02 2.57
    rect ndc 28.06 2.40 31.94 2.57

    # run strobe over the gate and contact both poly ends
    pair poly 27.315 2.13 27.645 2.40
    pair li 27.315 2.15 27.645 2.38
    pair pc 27.395 2.18 27.565 2.35
    pair mcon 27.395 2.18 27.565 2.35
    rect m1 0 2.12 60.0 2.41
}

# Draw the input pair
# Both pairs share one diffusion with a tail contact on the centre line, and a dummy gate
# tied to tail closes each end, so every finger has a gate 0.44 um away on both sides.
proc comparator::draw_input_pair {} {
    variable input_row
    set top [expr {$input_row + 4.0}]
    rect ndiff 28.535 $input_row 31.465 $top
    foreach gate {28.90 29.34 29.78} {
        pair poly [expr {$gate - 0.075}] 2.76 [expr {$gate + 0.075}] [expr {$top + 0.13}]
    }

    # run the tail columns down to the tail switch
    foreach column {28.68 29.12 30.0} {
        pair li [expr {$column - 0.085}] 2.40 [expr {$column + 0.085}] [expr {$top + 0.02}]
        pair ndc [expr {$column - 0.085}] [expr {$input_row + 0.06}] [expr {$column + 0.085}] [expr {$top - 0.06}]
    }

    # contact the drains
    pair li 29.475 [expr {$input_row - 0.02}] 29.645 [expr {$top + 0.02}]
    pair ndc 29.475 [expr {$input_row + 0.06}] 29.645 [expr {$top - 0.06}]

    # tie the dummy gates to the tail
    gate_contact pair 28.90 2.925 0.135 0.165 0.165 0.125

    # take the input gates to the input lines
    pair poly 29.265 2.79 29.855 3.06
    gate_contact pair 29.56 2.925 0.165 0.135 0.165 0.125
    mcon pair 29.56 2.925
    pair m1 28.84 2.765 29.71 3.085
    pair via1 28.87 2.795 29.13 3.055
    pair m2 28.8 0 29.2 3.085
}

# Draw one half of the latch and its mirror
# Contacts sit 0.44 um from their gate here, not 0.22, so that every gate can take its
# contact in the gap between a pair of contact columns.
proc comparator::draw_halves {} {
    variable nfet_row_top
    variable pfet_row
    variable track

    # carry the input pair drain to the precharge switch
    pair li 26.255 7.45 29.645 7.62
    pair li 29.475 7.20 29.645 $nfet_row_top

    # share one gate between the cross-coupled nfet and pfet
    device pair ndiff ndc 28.535 29.705 [expr {$nfet_row_top - 1.0}] 1.0 0.15 {29.12} {28.68 29.56}
    device pair pdiff pdc 28.535 29.705 $pfet_row 1.0 0.15 {29.12} {28.68 29.56}
    pair poly 29.045 $nfet_row_top 29.195 $pfet_row
    pair li 28.595 [expr {$nfet_row_top - 0.98}] 28.765 [expr {$pfet_row + 1.02}]

    # draw the precharge switches
    device pair pdiff pdc 26.195 28.245 $pfet_row 0.5 0.15 {26.78 27.66} {26.34 27.22 28.10}
    pair li 28.10 [expr {$pfet_row + 0.06}] 28.68 [expr {$pfet_row + 0.44}]
    pair li 26.255 7.45 26.425 [expr {$pfet_row + 0.52}]
    foreach gate {26.78 27.66} {
        pair poly [expr {$gate - 0.075}] $track(strobe) [expr {$gate + 0.075}] $pfet_row
        gate_contact pair $gate $track(strobe)
        mcon pair $gate $track(strobe)
    }

    # draw the set-reset latch nand
    set nand_bottom [expr {$nfet_row_top - 0.42}]
    device pair ndiff ndc 23.795 25.845 $nand_bottom 0.42 0.15 {24.38 25.26} {23.94 24.82 25.70}
    device pair pdiff pdc 23.795 25.845 $pfet_row 0.42 0.15 {24.38 25.26} {23.94 24.82 25.70}
    foreach gate {24.38 25.26} {
        pair poly [expr {$gate - 0.075}] $nfet_row_top [expr {$gate + 0.075}] $pfet_row
    }

    # Drop the nand source to the vss rail on metal 2, because 6 um of local interconnect
    # would add some 400 ohm to the pull-down.
    stack pair 23.94 7.50
    pair li 23.855 7.50 24.025 $nfet_row_top
    pair m2 23.79 1.25 24.09 7.66
    via pair 23.94 1.41

    # tie the pfet sources to the n tap
    foreach column {23.94 25.70 27.22 29.56} {
        pair li [expr {$column - 0.085}] [expr {$pfet_row - 0.02}] [expr {$column + 0.085}] 12.60
    }
}

# Wire the gap tracks
proc comparator::draw_tracks {} {
    variable track
    variable nfet_row_top
    variable pfet_row

    # feed strobe up the centre line to the precharge gates
    track_wire strobe 26.78 [mirror 26.78]
    via rect 30.0 2.265
    rect m2 29.84 [expr {$track(strobe) - 0.16}] 30.16 [expr {$track(strobe) + 0.16}]
    rect via1 29.87 [expr {$track(strobe) - 0.13}] 30.13 [expr {$track(strobe) + 0.13}]
    rect m2 29.8 2.12 30.2 [expr {$track(strobe) + 0.16}]

    # take the left node to the right gates and its own nand
    track_wire left 25.26 [mirror 29.12]
    foreach x {25.26 30.88} {
        gate_contact rect $x $track(left)
        mcon rect $x $track(left)
    }
    mcon rect 28.68 $track(left)

    # take the right node to the left gates and its own nand
    track_wire right 29.12 [mirror 25.26]
    foreach x {29.12 34.74} {
        gate_contact rect $x $track(right)
        mcon rect $x $track(right)
    }
    mcon rect 31.32 $track(right)

    # take q to the right nand
    track_wire q 24.82 35.62
    rect li 24.735 [expr {$track(q) - 0.115}] 24.905 [expr {$pfet_row + 0.06}]
    rect li 25.615 $nfet_row_top 25.785 [expr {$track(q) + 0.115}]
    mcon rect 24.82 $track(q)
    mcon rect 25.70 $track(q)
    gate_contact rect 35.62 $track(q)
    mcon rect 35.62 $track(q)

    # take q_b to the left nand and the output inverter
    track_wire q_b 24.38 37.50
    rect li 35.095 [expr {$track(q_b) - 0.115}] 35.265 [expr {$pfet_row + 0.06}]
    rect li 34.215 $nfet_row_top 34.385 [expr {$track(q_b) + 0.115}]
    mcon rect 35.18 $track(q_b)
    mcon rect 34.30 $track(q_b)
    gate_contact rect 24.38 $track(q_b)
    mcon rect 24.38 $track(q_b)
    gate_contact rect 37.50 $track(q_b)
    mcon rect 37.50 $track(q_b)
}

# Draw the output inverter beside the nand that drives it
proc comparator::draw_output {height} {
    variable nfet_row_top
    variable pfet_row

    device rect ndiff ndc 36.885 38.115 [expr {$nfet_row_top - 0.42}] 0.42 0.25 {37.50} {37.03 37.97}
    device rect pdiff pdc 36.885 38.115 $pfet_row 1.0 0.25 {37.50} {37.03 37.97}
    rect poly 37.375 $nfet_row_top 37.625 $pfet_row
    rect li 36.945 [expr {$nfet_row_top - 0.44}] 37.115 [expr {$pfet_row + 1.02}]
    rect li 37.885 [expr {$pfet_row - 0.02}] 38.055 12.60

    # drop the source to the vss rail
    stack rect 37.97 7.50
    rect li 37.885 7.50 38.055 $nfet_row_top
    rect m2 37.82 1.25 38.12 7.66
    via rect 37.97 1.41

    # Route dout over the n tap and out at the top, to keep it away from the latch nodes
    stack rect 37.03 11.55
    rect m2 36.88 11.39 37.18 12.90
    rect m2 29.8 12.50 37.18 12.90
    rect m2 29.8 12.50 30.2 $height
}

# Label the ports
proc comparator::draw_labels {height} {
    set index 1
    foreach {name layer x y} [list \
        inp m2 29.0 0.5 \
        inn m2 31.0 0.5 \
        strobe m1 0.25 2.265 \
        dout m2 30.0 [expr {$height - 0.5}] \
        vdd m2 2.5 [expr {$height / 2}] \
        vss m2 1.0 [expr {$height / 2}]] {
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $name FreeSans 0.1um 0 0 0 c $layer
        port make $index
        incr index
    }
}

# Draw the comparator into a new cell and return its height
proc draw_comparator {cell} {
    if {[cellname list exists $cell] ne "0"} {
        error "cell $cell exists already"
    }
    load $cell
    snap internal

    # Keep 1 um clear above the n well
    set height [expr {round(($comparator::well_top + 1.0) * 200) / 200.0}]

    comparator::draw_supplies $height
    comparator::draw_tail
    comparator::draw_input_pair
    comparator::draw_halves
    comparator::draw_tracks
    comparator::draw_output $height
    comparator::draw_labels $height
    return $height
}
