# Lodix strip layout

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/layout/trim.tcl
source $root/layout/cta.tcl
source $root/layout/comparator.tcl

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Cell height, from its bounding box
proc height {cell} {
    load $cell
    select top cell
    set bounds [box values]
    return [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
}

# Place a cell with its lower-left corner at height y
proc place {cell instance y} {
    load strip
    box 0um ${y}um 0um ${y}um
    getcell $cell
    identify $instance
}

# Label a child's port in the top cell
# The label is found in the child, moved by the child's offset, and put on a small piece of the
# same metal in the top cell, so the net keeps its strip-level name after flattening.
proc lift {cell port y name layer} {
    load $cell
    snap internal
    box 0 0 0 0
    findlabel $port
    set bounds [box values]
    if {$bounds eq {0 0 0 0}} {
        error "no label $port in $cell"
    }
    set x1 [expr {[lindex $bounds 0] / 200.0}]
    set y1 [expr {[lindex $bounds 1] / 200.0 + $y}]
    load strip
    rect $layer $x1 $y1 [expr {$x1 + 0.14}] [expr {$y1 + 0.14}]
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# Draw and stack the blocks
proc build_strip {root} {
    # Blocks
    draw_trim strip_trim
    draw_cta strip_stage1 5 0.35 10 0.35 27 7 1.68 8
    draw_cta strip_stage2 4 0.35 4 0.35 18 5.4 0.84 4
    draw_cta strip_stage3 2 0.35 2 0.35 18 5.4 0.84 4
    draw_cta strip_stage4 0.42 1 0.84 1 6.6 5.4 0.84 1
    draw_comparator strip_comparator

    # Stack them
    load strip
    snap internal
    set y 0
    set levels {}
    foreach {cell instance} {
        strip_trim xtrim strip_stage1 xstage1 strip_stage2 xstage2
        strip_stage3 xstage3 strip_stage4 xstage4 strip_comparator xcomparator
    } {
        set h [height $cell]
        place $cell $instance $y
        dict set levels $instance $y
        set y [expr {$y + $h}]
    }

    # Strip ports
    set trim_y [dict get $levels xtrim]
    foreach port {inp inn} {
        lift strip_trim $port $trim_y $port m2
    }
    foreach port {vtrim_lo vtrim_hi on5 on4 on3 on2 on1 on0 off5 off4 off3 off2 off1 off0 half_on half_off step step_b} {
        lift strip_trim $port $trim_y $port m1
    }
    foreach stage {1 2 3 4} {
        set stage_y [dict get $levels xstage$stage]
        foreach port {reset reset_b hold hold_b release release_b freeze freeze_b short short_b park} {
            regsub {(_b)?$} $port "$stage\\1" name
            lift strip_stage$stage $port $stage_y $name m1
        }
        foreach port {vbn vbp vpre vbn_park vbp_park} {
            lift strip_stage$stage $port $stage_y $port m1
        }
    }
    set comparator_y [dict get $levels xcomparator]
    lift strip_comparator strobe $comparator_y strobe m1
    lift strip_comparator dout $comparator_y dout m2

    # Comparator inputs, for benches that probe them
    foreach port {inp inn} name {outp outn} {
        lift strip_comparator $port $comparator_y $name m2
    }

    # Supplies, on the straps at the foot of the strip
    load strip
    box 0.6um 0.2um 1.4um 0.6um
    paint m2
    label vss FreeSans 0.1um 0 0 0 c m2
    box 2.1um 0.2um 2.9um 0.6um
    paint m2
    label vdd FreeSans 0.1um 0 0 0 c m2

    select top cell
    gds write $root/build/layout/strip.gds
}

# Stop on the first error, because Magic would otherwise carry on and exit cleanly
if {[catch {build_strip $root} message]} {
    puts stderr "strip layout failed: $message"
    exit 1
}
quit -noprompt
