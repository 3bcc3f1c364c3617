# Differential trim array

namespace eval trim {
    variable width 60.0
    variable flip 0

    # Size the unit grid
    # Every unit has its own bottom plate, which must clear every other capm by 1.34 um
    # (capm.11). Its via2 sits in a strip above the capm, so rows are 0.27 um further apart
    # than columns. The outer capm edges stay 0.74 um inside the cell sides, so a neighbouring
    # column's plates clear them too.
    variable unit 1.85
    variable half 1.27
    variable pitch_x 3.33
    variable pitch_y 3.6
    variable left 0.74
    # The ring's bottom plate starts 1.26 um above the top plate bus, for capm.2b_a.
    variable base 21.25
    variable columns 9
    variable rows 16

    # Place the bits, bottom row first
    # Digits are bits, B the bank, H the half unit and S a spare dummy. The map is point
    # symmetric about its centre, so every bit has its centroid there. A column holds at
    # most six codes, because only six tracks fit under a unit.
    variable map {
        S4535B4
        35B4B5B
        5B5B5BB
        B4B245B
        535B535
        45B4B54
        1B505B2
        2B5H5B1
        45B4B54
        535B535
        B542B4B
        BB5B5B5
        B5B4B53
        4B5354S
    }
    variable codes {0 1 2 3 4 5 B H}

    # Stack the gate lines, bottom first
    variable lines {on5 on4 on3 on2 on1 on0 off5 off4 off3 off2 off1 off0
        half_on half_off step step_b}
    variable line_base 1.1
    variable line_pitch 0.46
    variable line_width 0.26
    variable rail_lo {8.5 9.0}
    variable rail_hi {9.2 9.7}

    # Lay out the switch groups, left to right: code, fingers, finger width, first source x
    variable groups {
        B 8 3 0.9
        5 8 3 7.2
        4 4 3 13.5
        3 2 3 17.0
        2 2 1 19.1
        1 2 1 21.2
        0 2 1 23.3
        H 2 1 25.4
    }
    # A gate pitch of 0.7 um lets the source and gate drops run side by side on li.
    variable finger 0.7
    variable diffusion 10.4
    variable tap {14.15 14.65}

    # Stack the plate buses on met3, one per code
    variable bus_base 15.2
    variable bus_pitch 0.64

    # Place the top plate spines in the gaps beside the outer active columns
    variable spine_left {2.93 3.73}
    variable spine_right {26.24 27.04}
    variable drop 18.5
}

# Paint a rectangle, mirrored about x = 30 while the n side is drawn
proc trim::rect {layer x1 y1 x2 y2} {
    variable flip
    variable width
    if {$flip} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {internal $v}]
    paint $layer
}

# Coordinate in Magic's internal units of 5 nm
proc trim::internal {value} {
    return [expr {round($value * 200.0)}]
}

# Paint a square centred on the grid
proc trim::square {layer x y size} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Label a port
proc trim::pin {name layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {internal $v}]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# Drop a via2, its met2 landing stretched along y for via2.4a
proc trim::via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square via2 $x $y 0.28
}

proc trim::capm_x {column} {
    variable left
    variable pitch_x
    return [expr {$left + $pitch_x * $column}]
}

proc trim::capm_y {row} {
    variable base
    variable pitch_y
    return [expr {$base + $pitch_y * $row}]
}

proc trim::line_y {name} {
    variable lines
    variable line_base
    variable line_pitch
    variable line_width
    set index [lsearch -exact $lines $name]
    if {$index < 0} {
        error "no gate line $name"
    }
    return [expr {$line_base + $line_pitch * $index + $line_width / 2.0}]
}

proc trim::bus_y {code} {
    variable bus_base
    variable bus_pitch
    variable codes
    return [expr {$bus_base + $bus_pitch * [lsearch -exact $codes $code]}]
}

# Look up a unit's code on the ring grid, D for the dummy ring
proc trim::code {column row} {
    variable map
    variable columns
    variable rows
    if {$column == 0 || $row == 0 || $column == $columns - 1 || $row == $rows - 1} {
        return D
    }
    return [string index [lindex $map [expr {$row - 1}]] [expr {$column - 1}]]
}

# Name the gates of a group's high and low switches
proc trim::gate_names {code side} {
    switch -- $code {
        B {set names {step_b step}}
        H {set names {half_on half_off}}
        default {set names [list on$code off$code]}
    }
    if {$side eq "n"} {
        set names [lreverse $names]
    }
    return $names
}

# Assign the track slots
# Each column gives every code it holds one met2 track under its units, and a unit drops its
# bottom plate onto that track through a via2 in the strip above its capm.
proc trim::tracks {} {
    variable columns
    variable rows
    variable codes
    set tracks {}
    for {set column 1} {$column < $columns - 1} {incr column} {
        set present {}
        for {set row 1} {$row < $rows - 1} {incr row} {
            set code [code $column $row]
            if {$code ne "S" && $code ni $present} {
                lappend present $code
            }
        }
        set slot 0
        foreach code $codes {
            if {$code ni $present} {
                continue
            }
            if {$slot > 5} {
                error "column $column holds more than six codes"
            }
            set x [expr {[capm_x $column] + 0.05 + 0.35 * $slot}]
            set top 0
            for {set row 1} {$row < $rows - 1} {incr row} {
                if {[code $column $row] eq $code} {
                    set top [expr {[capm_y $row] + 1.85 + 0.38}]
                }
            }
            lappend tracks [list $code $x $top]
            incr slot
        }
    }
    return $tracks
}

# Find the riser positions
# A riser runs on met2 from a group's drain strap up to its bus. It must stay clear of the
# other risers and of every track that comes down to a bus below its own.
proc trim::risers {tracks} {
    variable groups
    variable finger
    set risers {}
    set straps {}
    foreach {code fingers size x0} $groups {
        set first [expr {$x0 + $finger}]
        set last [expr {$x0 + $finger * ($fingers - 1)}]
        lappend straps [list $code $size [expr {$first - 0.2}] [expr {$last + 0.2}]]
    }
    set result {}
    foreach strap $straps {
        lassign $strap code size low high
        set centre [expr {($low + $high) / 2.0}]
        set best {}
        for {set step -60} {$step <= 60} {incr step} {
            set x [expr {$centre + 0.05 * $step}]
            if {$x < 3.3 || $x > 28.4} {
                continue
            }
            set ok 1
            foreach track $tracks {
                lassign $track other tx
                if {$other ne $code && abs($x - $tx) < 0.42 && [bus_y $other] <= [bus_y $code]} {
                    set ok 0
                    break
                }
            }
            foreach riser $risers {
                if {abs($x - $riser) < 0.42} {
                    set ok 0
                }
            }
            set reach_low [expr {min($low, $x - 0.2)}]
            set reach_high [expr {max($high, $x + 0.2)}]
            foreach other $straps {
                lassign $other other_code other_size other_low other_high
                if {$other_code ne $code && $other_size == $size &&
                        $reach_low < $other_high + 0.2 && $reach_high > $other_low - 0.2} {
                    set ok 0
                }
            }
            if {$ok && ($best eq "" || abs($x - $centre) < abs($best - $centre))} {
                set best $x
            }
        }
        if {$best eq ""} {
            error "no riser position for group $code"
        }
        lappend risers $best
        dict set result $code [list $best [expr {min($low, $best - 0.2)}] [expr {max($high, $best + 0.2)}]]
    }
    return $result
}

# Draw one switch group
# Sources and drains alternate along one diffusion, the sources alternating between the high
# and the low rail, so every drain is shared by a high and a low finger.
proc trim::draw_group {code fingers size x0 side riser} {
    variable finger
    variable diffusion
    variable rail_lo
    variable rail_hi
    set bottom $diffusion
    set top [expr {$bottom + $size}]
    set pad [expr {$bottom - 0.45}]
    set strap [expr {$top + 0.35}]
    lassign [gate_names $code $side] gate_hi gate_lo
    set hi_y [expr {([lindex $rail_hi 0] + [lindex $rail_hi 1]) / 2.0}]
    set lo_y [expr {([lindex $rail_lo 0] + [lindex $rail_lo 1]) / 2.0}]

    # Paint the diffusion
    set last [expr {$x0 + $finger * $fingers}]
    rect ndiff [expr {$x0 - 0.145}] $bottom [expr {$last + 0.145}] $top

    # Contact the sources and drains
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$x0 + $finger * $i}]
        rect ndiffc [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
        if {$i % 2} {
            rect li [expr {$x - 0.085}] [expr {$bottom - 0.02}] [expr {$x + 0.085}] [expr {$strap + 0.165}]
            square mcon $x $strap 0.17
        } else {
            set rail [expr {($i / 2) % 2 ? $lo_y : $hi_y}]
            rect li [expr {$x - 0.085}] [expr {$rail - 0.165}] [expr {$x + 0.085}] [expr {$top + 0.02}]
            square mcon $x $rail 0.17
        }
    }

    # Drop each gate on li to its line
    for {set i 0} {$i < $fingers} {incr i} {
        set x [expr {$x0 + $finger * ($i + 0.5)}]
        set source [expr {$i % 2 ? $i + 1 : $i}]
        set name [expr {($source / 2) % 2 ? $gate_lo : $gate_hi}]
        set y [line_y $name]
        rect poly [expr {$x - 0.075}] [expr {$pad - 0.165}] [expr {$x + 0.075}] [expr {$top + 0.13}]
        rect poly [expr {$x - 0.135}] [expr {$pad - 0.165}] [expr {$x + 0.135}] [expr {$pad + 0.165}]
        square pc $x $pad 0.17
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$pad + 0.165}]
        square mcon $x $y 0.17
    }

    # Join the drains and rise to the bus
    lassign $riser x low high
    rect m1 $low [expr {$strap - 0.17}] $high [expr {$strap + 0.17}]
    square via1 $x $strap 0.26
    set bus [bus_y $code]
    rect m2 [expr {$x - 0.14}] [expr {$strap - 0.16}] [expr {$x + 0.14}] [expr {$bus + 0.14}]
    via2 $x $bus
}

# Draw one unit, its bottom plate island and its top plate contact
proc trim::draw_unit {column row code} {
    variable unit
    variable half
    set x1 [capm_x $column]
    set y1 [capm_y $row]
    set x2 [expr {$x1 + $unit}]
    set y2 [expr {$y1 + $unit}]
    if {$code ne "D"} {
        rect m3 [expr {$x1 - 0.14}] [expr {$y1 - 0.14}] [expr {$x2 + 0.14}] [expr {$y2 + 0.405}]
    }

    # Keep a full island under the half unit, so its neighbours see the same plates
    set inset [expr {$code eq "H" ? ($unit - $half) / 2.0 : 0.0}]
    set c1 [expr {$x1 + $inset}]
    set d1 [expr {$y1 + $inset}]
    set c2 [expr {$x2 - $inset}]
    set d2 [expr {$y2 - $inset}]
    rect mimcap $c1 $d1 $c2 $d2
    rect mimcc [expr {$c1 + 0.2}] [expr {$d1 + 0.2}] [expr {$c2 - 0.2}] [expr {$d2 - 0.2}]
    rect m4 [expr {$c1 + 0.195}] [expr {$d1 + 0.195}] [expr {$c2 - 0.195}] [expr {$d2 - 0.195}]
}

# Tie a dummy's top plate to the ring through met4 and a via3 in a gap beside it
proc trim::tie_dummy {column row} {
    variable columns
    variable rows
    set x1 [capm_x $column]
    set y1 [capm_y $row]
    set x2 [expr {$x1 + 1.85}]
    set y2 [expr {$y1 + 1.85}]
    set xc [expr {$x1 + 0.925}]
    set yc [expr {$y1 + 0.925}]
    if {$column == 0 || $column == $columns - 1} {
        if {$row == $rows - 1} {
            set y [expr {$y1 - 0.875}]
            rect m4 [expr {$xc - 0.2}] [expr {$y - 0.2}] [expr {$xc + 0.2}] [expr {$y1 + 0.195}]
        } else {
            set y [expr {$y2 + 0.875}]
            rect m4 [expr {$xc - 0.2}] [expr {$y2 - 0.195}] [expr {$xc + 0.2}] [expr {$y + 0.2}]
        }
        square via3 $xc $y 0.32
    } else {
        set x [expr {$x1 - 0.74}]
        rect m4 [expr {$x - 0.2}] [expr {$yc - 0.2}] [expr {$x1 + 0.195}] [expr {$yc + 0.2}]
        square via3 $x $yc 0.32
    }
}

# Tie a spare dummy inside the array
# Its island is bridged on met3 to the dummy ring next to it and its top plate is dropped
# on the bridge, so both plates sit on vss.
proc trim::tie_spare {column row} {
    set x1 [capm_x $column]
    set y1 [capm_y $row]
    set xc [expr {$x1 + 0.925}]
    if {$row == 1} {
        set low [expr {[capm_y 0] + 1.85 + 0.405}]
        set high [expr {$y1 - 0.14}]
    } else {
        set low [expr {$y1 + 1.85 + 0.405}]
        set high [expr {[capm_y [expr {$row + 1}]] - 0.14}]
    }
    rect m3 [expr {$x1 - 0.14}] $low [expr {$x1 + 1.99}] $high
    set y [expr {($low + $high) / 2.0}]
    square via3 $xc $y 0.32
    if {$row == 1} {
        rect m4 [expr {$xc - 0.2}] [expr {$y - 0.2}] [expr {$xc + 0.2}] [expr {$y1 + 0.195}]
    } else {
        rect m4 [expr {$xc - 0.2}] [expr {$y1 + 1.655}] [expr {$xc + 0.2}] [expr {$y + 0.2}]
    }
}

# Draw the array of one side
proc trim::draw_array {tracks} {
    variable columns
    variable rows
    variable spine_left
    variable spine_right
    variable drop
    set last [expr {$columns - 1}]
    set top [expr {$rows - 1}]

    # Tie the ring's bottom plate to the vss strap under its outer column
    set xa [expr {[capm_x 0] - 0.14}]
    set xb [expr {[capm_x $last] + 1.99}]
    set ya [expr {[capm_y 0] - 0.14}]
    set yb [expr {[capm_y $top] + 1.99}]
    rect m3 $xa $ya $xb [expr {[capm_y 0] + 1.85 + 0.405}]
    rect m3 $xa [expr {[capm_y $top] - 0.14}] $xb $yb
    rect m3 $xa $ya [expr {[capm_x 0] + 1.99}] $yb
    rect m3 [expr {[capm_x $last] - 0.14}] $ya $xb $yb
    for {set row 0} {$row < $top} {incr row} {
        square via2 1.0 [expr {[capm_y $row] + 1.85 + 0.875}] 0.28
    }

    # Draw the units
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set code [code $column $row]
            draw_unit $column $row $code
            switch -- $code {
                D {tie_dummy $column $row}
                S {tie_spare $column $row}
            }
        }
    }

    # Drop the bottom plates onto the column tracks
    foreach track $tracks {
        lassign $track code x
        for {set column 1} {$column < $last} {incr column} {
            set x1 [capm_x $column]
            if {$x < $x1 || $x > $x1 + 1.85} {
                continue
            }
            for {set row 1} {$row < $top} {incr row} {
                if {[code $column $row] eq $code} {
                    via2 $x [expr {[capm_y $row] + 1.85 + 0.24}]
                }
            }
        }
    }

    # Join the top plates in rows and the rows by the spines
    for {set row 1} {$row < $top} {incr row} {
        set y1 [expr {[capm_y $row] + 0.195}]
        set y2 [expr {[capm_y $row] + 1.655}]
        set columns_used {}
        for {set column 1} {$column < $last} {incr column} {
            if {[code $column $row] ne "S"} {
                lappend columns_used $column
            }
        }
        set first [lindex $columns_used 0]
        set final [lindex $columns_used end]
        set x1 [expr {$first == 1 ? [lindex $spine_left 0] : [capm_x $first] + 0.195}]
        set x2 [expr {$final == $last - 1 ? [lindex $spine_right 1] : [capm_x $final] + 1.655}]
        rect m4 $x1 $y1 $x2 $y2
    }
    rect m4 [lindex $spine_left 0] [expr {[capm_y 2] + 0.195}] \
        [lindex $spine_left 1] [expr {[capm_y [expr {$top - 1}]] + 1.655}]
    rect m4 [lindex $spine_right 0] [expr {$drop - 0.2}] \
        [lindex $spine_right 1] [expr {[capm_y [expr {$top - 2}]] + 1.655}]

    # Drop the right spine onto the signal line below the array
    rect m4 [lindex $spine_right 0] [expr {$drop - 0.2}] 29.3 [expr {$drop + 0.2}]
    square via3 29.0 $drop 0.32
    rect m3 28.7 [expr {$drop - 0.8}] 29.3 [expr {$drop + 0.2}]
    square via2 29.0 [expr {$drop - 0.5}] 0.28
}

proc trim::draw_side {side tracks risers} {
    variable flip
    variable groups
    set flip [expr {$side eq "n"}]

    # Draw the switches
    foreach {code fingers size x0} $groups {
        draw_group $code $fingers $size $x0 $side [dict get $risers $code]
    }

    # Draw the plate buses
    foreach code [dict keys $risers] {
        set xs [list [lindex [dict get $risers $code] 0]]
        foreach track $tracks {
            if {[lindex $track 0] eq $code} {
                lappend xs [lindex $track 1]
                via2 [lindex $track 1] [bus_y $code]
            }
        }
        set y [bus_y $code]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.17}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.17}]
    }

    # Run the tracks from the units down to the buses
    foreach track $tracks {
        lassign $track code x top
        rect m2 [expr {$x - 0.07}] [expr {[bus_y $code] - 0.14}] [expr {$x + 0.07}] $top
    }

    draw_array $tracks
    set flip 0
}

proc draw_trim {cell} {
    if {[cellname list exists $cell] ne "0"} {
        error "cell $cell exists already"
    }
    load $cell
    snap internal
    set width $trim::width
    set height [expr {[trim::capm_y [expr {$trim::rows - 1}]] + 1.85 + 0.14 + 1.0}]
    set height [expr {ceil($height * 20.0 - 1e-6) / 20.0}]

    # Draw the supply straps and signal lines
    foreach {x1 x2} {0.5 1.5 58.5 59.5 2.0 3.0 57.0 58.0} {
        trim::rect m2 $x1 0 $x2 $height
    }
    foreach x {29.0 31.0} {
        trim::rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
    }

    # Draw the gate lines and trim rails
    foreach name $trim::lines {
        set y [trim::line_y $name]
        set h [expr {$trim::line_width / 2.0}]
        trim::rect m1 0 [expr {$y - $h}] $width [expr {$y + $h}]
        trim::pin $name m1 0.1 [expr {$y - $h}] 0.4 [expr {$y + $h}]
    }
    foreach {name rail} [list vtrim_lo $trim::rail_lo vtrim_hi $trim::rail_hi] {
        trim::rect m1 0 [lindex $rail 0] $width [lindex $rail 1]
        trim::pin $name m1 0.1 [lindex $rail 0] 0.4 [lindex $rail 1]
    }

    # Tie a substrate tap row to both vss straps
    lassign $trim::tap y1 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    trim::rect psubdiff 0.4 $y1 59.6 $y2
    trim::rect psc 0.5 [expr {$yc - 0.085}] 59.5 [expr {$yc + 0.085}]
    trim::rect li 0.4 $y1 59.6 $y2
    trim::rect mcon 0.5 [expr {$yc - 0.085}] 59.5 [expr {$yc + 0.085}]
    trim::rect m1 0.4 $y1 59.6 $y2
    foreach x {1.0 59.0} {
        trim::square via1 $x $yc 0.26
    }

    # Draw both halves
    set tracks [trim::tracks]
    set risers [trim::risers $tracks]
    foreach side {p n} {
        trim::draw_side $side $tracks $risers
    }

    # Label the straps and signal lines
    trim::pin vss m2 0.6 0.2 1.4 0.6
    trim::pin vdd m2 2.1 0.2 2.9 0.6
    trim::pin inp m2 28.8 0.2 29.2 0.6
    trim::pin inn m2 30.8 0.2 31.2 0.6

    select top cell
    return $height
}
