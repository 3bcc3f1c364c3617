# CTA stage layout

namespace eval cta {
    variable width 60.0
    variable mirror 1

    # Columns where the capacitor top plates come down to the device straps.
    # They are the same in every stage, 0.7 apart so that met3 landings side
    # by side keep their spacing.
    variable column_gpp 19.15
    variable column_snp 19.85
    variable column_spp 20.55
    variable column_gnp 21.25

    # Channel of full-width lines between the NMOS and PMOS rows, bottom up.
    # Bias lines sit at both ends so that they, not a clock, lie next to the
    # gate straps. short sits below short_b because the centre short switches
    # reach them from opposite sides on the same x. The first track is not a
    # line but a short strap that brings the NMOS park switch to its gate.
    variable lines {gnp vbn vbp vbn_park vbp_park park hold hold_b freeze reset release_b short short_b release reset_b freeze_b vpre}
}

proc cta::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc cta::rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Paint on the p half and mirror onto the n half
proc cta::paint2 {layer x1 y1 x2 y2} {
    variable mirror
    variable width
    set x1 [grid $x1]
    set x2 [grid $x2]
    rect $layer $x1 $y1 $x2 $y2
    if {$mirror} {
        rect $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
    }
}

proc cta::pin {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# Place vias with their pads
proc cta::via1 {x y} {
    paint2 metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint2 metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint2 via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cta::via2 {x y} {
    paint2 metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    paint2 metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    paint2 via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Stretch the met3 pad in y to meet the met3 minimum area
proc cta::via3 {x y} {
    paint2 metal3 [expr {$x - 0.19}] [expr {$y - 0.32}] [expr {$x + 0.19}] [expr {$y + 0.32}]
    paint2 metal4 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    paint2 via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a met1 strap on a lane track
proc cta::strap {x1 x2 y} {
    paint2 metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Draw a transistor with a vertical gate, diffusion from (x, y) up by w.
# Returns the x of the left contact, the gate and the right contact.
proc cta::mos {kind x y w l} {
    set end [expr {$x + 0.58 + $l}]
    set gate [expr {$x + 0.29}]
    paint2 ${kind}diff $x $y $end [expr {$y + $w}]
    paint2 poly $gate [expr {$y - 0.13}] [expr {$gate + $l}] [expr {$y + $w + 0.13}]
    paint2 ${kind}fet $gate $y [expr {$gate + $l}] [expr {$y + $w}]
    foreach xc [list [expr {$x + 0.145}] [expr {$end - 0.145}]] {
        paint2 ${kind}diffc [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y + $w - 0.06}]
    }
    return [list [expr {$x + 0.145}] [expr {$gate + $l / 2.0}] [expr {$end - 0.145}]]
}

# Carry a contact column on li to the track at yt. Columns of 1 um and more
# also get met1 along them, because li alone adds hundreds of ohms to a wide
# switch.
proc cta::terminal {xc y w yt {cut 1}} {
    set low [expr {min($y - 0.02, $yt - 0.085)}]
    set high [expr {max($y + $w + 0.02, $yt + 0.085)}]
    paint2 locali [expr {$xc - 0.085}] $low [expr {$xc + 0.085}] $high
    if {$cut} {
        paint2 mcon [expr {$xc - 0.085}] [expr {$yt - 0.085}] [expr {$xc + 0.085}] [expr {$yt + 0.085}]
    }
    if {$w >= 1.0} {
        paint2 mcon [expr {$xc - 0.085}] [expr {$y + 0.12}] [expr {$xc + 0.085}] [expr {$y + $w - 0.12}]
        paint2 metal1 [expr {$xc - 0.115}] [expr {$y + 0.06}] [expr {$xc + 0.115}] [expr {$y + $w - 0.06}]
    }
}

# Run a gate on poly from the diffusion edge at ye to a contact at yt
proc cta::gate {xg l ye yt} {
    set half [expr {$l / 2.0}]
    set pad [expr {max(0.135, $half)}]
    paint2 poly [expr {$xg - $half}] [expr {min($ye, $yt)}] [expr {$xg + $half}] [expr {max($ye, $yt)}]
    paint2 poly [expr {$xg - $pad}] [expr {$yt - 0.165}] [expr {$xg + $pad}] [expr {$yt + 0.165}]
    paint2 pc [expr {$xg - 0.085}] [expr {$yt - 0.085}] [expr {$xg + 0.085}] [expr {$yt + 0.085}]
    paint2 locali [expr {$xg - 0.085}] [expr {$yt - 0.17}] [expr {$xg + 0.085}] [expr {$yt + 0.17}]
    paint2 mcon [expr {$xg - 0.085}] [expr {$yt - 0.085}] [expr {$xg + 0.085}] [expr {$yt + 0.085}]
}

# Draw a tap strip with met1 along it, tied to the strap at xs
proc cta::tap {kind y xs} {
    paint2 ${kind}subdiff 0.6 [expr {$y - 0.25}] 30.0 [expr {$y + 0.25}]
    paint2 ${kind}subdiffcont 0.75 [expr {$y - 0.085}] 30.0 [expr {$y + 0.085}]
    paint2 locali 0.67 [expr {$y - 0.085}] 30.0 [expr {$y + 0.085}]
    paint2 mcon 0.9 [expr {$y - 0.085}] 30.0 [expr {$y + 0.085}]
    paint2 metal1 0.6 [expr {$y - 0.15}] 30.0 [expr {$y + 0.15}]
    via1 $xs $y
}

# Draw a MIM with its met3 bottom plate and met4 top plate
proc cta::mim {x1 y1 side} {
    set x2 [expr {$x1 + $side}]
    set y2 [expr {$y1 + $side}]
    paint2 metal3 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    paint2 mimcap $x1 $y1 $x2 $y2
    paint2 mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    paint2 metal4 [expr {$x1 + 0.195}] [expr {$y1 + 0.195}] [expr {$x2 - 0.195}] [expr {$y2 - 0.195}]
}

# Land a top plate on met2
proc cta::landing {x y} {
    via3 $x $y
    via2 $x $y
}

proc cta::draw_cta {cell wnmos lnmos wpmos lpmos ct_side cc_side whold wswitch} {
    variable width
    variable mirror
    variable lines
    variable column_gpp
    variable column_snp
    variable column_spp
    variable column_gnp

    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "cell $cell exists already"
    }
    cellname create $cell
    load $cell
    set mirror 1

    # Plan the device rows
    set hn [expr {max($wnmos, $whold, $wswitch, 1.0)}]
    set hp [expr {max($wpmos, $wswitch, 2.0)}]
    set ptap 1.4
    set lane_n 2.0
    set yn 2.6
    set lane_gate [expr {$yn + $hn + 0.45}]
    set index 0
    foreach name $lines {
        set line($name) [expr {$lane_gate + 0.6 * ($index + 1)}]
        incr index
    }
    set lane_p [expr {$line(vpre) + 0.6}]
    set yp [expr {$lane_p + 0.45}]
    set lane_out [expr {$yp + $hp + 0.45}]
    set ntap [expr {$lane_out + 0.7}]
    set well_top [expr {$ntap + 0.45}]
    set device_top [expr {$well_top + 1.0}]

    # Plan the capacitors. A landing keeps 1.34 um of met3 clearance from
    # every MIM (capm.11), so a gap that holds landings is 3.35 um tall, or
    # 5.16 um wide for all four columns. Each Ct shares a row with its Cc
    # where both fit in a half with that gap between them. Stage 1's Ct does
    # not fit, so its Cc pair gets a row of its own and the landings sit in
    # the gaps between the rows.
    set gap_row 3.35
    set ybase 1.4
    if {$ct_side + 5.16 + $cc_side > 26.6} {
        set cc_y $ybase
        set ctn_y [expr {$cc_y + $cc_side + $gap_row}]
        set ctp_y [expr {$ctn_y + $ct_side + $gap_row}]
        set ct_x [expr {30.0 - 1.5 - $ct_side}]
        set ccn_x [expr {$column_gnp - 0.45}]
        set ccp_x [expr {$ccn_x - 0.84 - $cc_side}]
        set ccp_y $cc_y
        set pad_low [expr {$cc_y + $cc_side + $gap_row / 2.0}]
        set pad_high [expr {$ctn_y + $ct_side + $gap_row / 2.0}]
        set stacked 1
    } else {
        set ctn_y $ybase
        set ctp_y [expr {$ctn_y + max($ct_side, $cc_side) + 1.6}]
        set ct_x [expr {$column_gpp - 1.55 - $ct_side}]
        set ccn_x [expr {28.2 - $cc_side}]
        set ccp_x $ccn_x
        set cc_y $ctn_y
        set ccp_y $ctp_y
        set stacked 0
    }
    set cap_top [expr {$ctp_y + $ct_side}]
    set height [expr {max($device_top, $cap_top + 1.6)}]
    set height [expr {ceil($height * 100.0 - 1e-6) / 100.0}]

    # Draw the supply straps
    paint2 metal2 0.5 0 1.5 $height
    paint2 metal2 2.0 0 3.0 $height
    pin vss metal2 0.5 4.0 1.5 4.5
    pin vdd metal2 2.0 4.0 3.0 4.5

    # Tie the substrate and the well
    tap p $ptap 1.0
    tap n $ntap 2.5
    paint2 nwell 0.3 [expr {$yp - 0.6}] 30.0 $well_top

    # Draw the channel lines
    set mirror 0
    foreach name $lines {
        if {$name ne "gnp"} {
            rect metal1 0 [expr {$line($name) - 0.15}] $width [expr {$line($name) + 0.15}]
        }
    }
    set mirror 1

    # Draw the NMOS row, MRN first
    lassign [mos n 12.0 $yn 1.0 0.15] s g d
    terminal $s $yn 1.0 $ptap 0
    gate $g 0.15 [expr {$yn + 1.0}] $line(reset)
    terminal $d $yn 1.0 $lane_n
    set snp_left $d

    # Add MHP and its dummy MDP
    lassign [mos n 13.5 $yn $whold 0.15] s g d
    terminal $s $yn $whold $line(vbp)
    gate $g 0.15 [expr {$yn + $whold}] $line(hold)
    terminal $d $yn $whold $lane_gate
    set gpp_left $d

    set wdummy [expr {$whold / 2.0}]
    lassign [mos n 14.73 $yn $wdummy 0.15] s g d
    terminal $s $yn $wdummy $lane_gate
    gate $g 0.15 [expr {$yn + $wdummy}] $line(hold_b)
    terminal $d $yn $wdummy $lane_gate

    # Add the park switches MKP on gpp and MKN on gnp. MKN reaches its gate
    # on the short track above the gate straps.
    lassign [mos n 16.0 $yn $whold 0.15] s g d
    terminal $s $yn $whold $line(vbp_park)
    gate $g 0.15 [expr {$yn + $whold}] $line(park)
    terminal $d $yn $whold $lane_gate

    lassign [mos n 17.3 $yn $whold 0.15] s g d
    terminal $s $yn $whold $line(vbn_park)
    gate $g 0.15 [expr {$yn + $whold}] $line(park)
    terminal $d $yn $whold $line(gnp)
    strap [expr {$d - 0.115}] [expr {$column_gnp + 0.16}] $line(gnp)

    # Add MFN, MDN and MHN on gnp
    lassign [mos n 19.55 $yn 0.42 0.5] s g d
    terminal $s $yn 0.42 $ptap 0
    gate $g 0.5 [expr {$yn + 0.42}] $line(freeze)
    terminal $d $yn 0.42 $lane_gate
    set gnp_left $d

    lassign [mos n 21.13 $yn $wdummy 0.15] s g d
    terminal $s $yn $wdummy $lane_gate
    gate $g 0.15 [expr {$yn + $wdummy}] $line(hold_b)
    terminal $d $yn $wdummy $lane_gate

    lassign [mos n 22.36 $yn $whold 0.15] s g d
    terminal $s $yn $whold $line(vbn)
    gate $g 0.15 [expr {$yn + $whold}] $line(hold)
    terminal $d $yn $whold $lane_gate

    # Add the amplifying MN
    set x_amp 23.59
    lassign [mos n $x_amp $yn $wnmos $lnmos] s g d
    terminal $s $yn $wnmos $lane_n
    gate $g $lnmos [expr {$yn + $wnmos}] $lane_gate
    terminal $d $yn $wnmos $lane_n
    set snp_right $s
    set gnp_right $g
    set outp_left $d
    set x_switch [expr {$x_amp + 0.58 + max($lnmos, $lpmos) + 0.5}]

    # Add MVN and the short dummy MSDN
    lassign [mos n $x_switch $yn $wswitch 0.15] s g d
    terminal $s $yn $wswitch $lane_gate
    set vpre_x $s
    gate $g 0.15 [expr {$yn + $wswitch}] $line(release_b)
    terminal $d $yn $wswitch $lane_n

    set wshort [expr {$wswitch / 2.0}]
    set x_dummy [expr {$x_switch + 1.23}]
    lassign [mos n $x_dummy $yn $wshort 0.15] s g d
    terminal $s $yn $wshort $lane_n
    gate $g 0.15 [expr {$yn + $wshort}] $line(short_b)
    terminal $d $yn $wshort $lane_n

    # Strap the NMOS lanes
    strap [expr {$snp_left - 0.115}] [expr {$snp_right + 0.115}] $lane_n
    strap [expr {$outp_left - 0.115}] 29.895 $lane_n
    strap [expr {$gpp_left - 0.115}] [expr {$column_gpp + 0.19}] $lane_gate
    strap [expr {$gnp_left - 0.115}] [expr {$gnp_right + 0.115}] $lane_gate

    # Draw the PMOS row, MRP, MFP and MP
    lassign [mos p 12.0 $yp 2.0 0.15] s g d
    terminal $s $yp 2.0 $ntap 0
    gate $g 0.15 $yp $line(reset_b)
    terminal $d $yp 2.0 $lane_out
    set spp_left $d

    lassign [mos p 18.5 $yp 1.2 0.5] s g d
    terminal $s $yp 1.2 $ntap 0
    gate $g 0.5 $yp $line(freeze_b)
    terminal $d $yp 1.2 $lane_p

    lassign [mos p $x_amp $yp $wpmos $lpmos] s g d
    terminal $s $yp $wpmos $lane_out
    gate $g $lpmos $yp $lane_p
    terminal $d $yp $wpmos $lane_out
    set spp_right $s
    set gpp_right $g
    set outp_left $d

    # Add MVP
    lassign [mos p $x_switch $yp $wswitch 0.15] s g d
    terminal $s $yp $wswitch $line(vpre)
    gate $g 0.15 $yp $line(release)
    terminal $d $yp $wswitch $lane_out

    # Offset MSDP from MSDN, because their gates run towards each other
    # through the channel and would meet on the same x
    lassign [mos p [expr {$x_dummy + 1.0}] $yp $wshort 0.15] s g d
    terminal $s $yp $wshort $lane_out
    gate $g 0.15 $yp $line(short)
    terminal $d $yp $wshort $lane_out

    # Strap the PMOS lanes
    strap [expr {$column_gpp - 0.19}] [expr {$gpp_right + 0.115}] $lane_p
    strap [expr {$spp_left - 0.115}] [expr {$spp_right + 0.115}] $lane_out
    strap [expr {$outp_left - 0.115}] 29.895 $lane_out

    # Lift vpre from MVN to its line
    via1 $vpre_x $lane_gate
    via1 $vpre_x $line(vpre)
    paint2 metal2 [expr {$vpre_x - 0.16}] $lane_gate [expr {$vpre_x + 0.16}] $line(vpre)

    # Centre MSN and MSP on the axis
    set mirror 0
    set x_short [expr {30.0 - 0.365}]
    lassign [mos n $x_short $yn $wswitch 0.15] s g d
    terminal $s $yn $wswitch $lane_n
    gate $g 0.15 [expr {$yn + $wswitch}] $line(short)
    terminal $d $yn $wswitch $lane_n
    lassign [mos p $x_short $yp $wswitch 0.15] s g d
    terminal $s $yp $wswitch $lane_out
    gate $g 0.15 $yp $line(short_b)
    terminal $d $yp $wswitch $lane_out
    set mirror 1

    # Bring the outputs down to both lanes
    paint2 metal2 28.8 [expr {$lane_n - 0.16}] 29.2 $height
    via1 29.0 $lane_n
    via1 29.0 $lane_out

    # Take the inputs up to the Cc bottom plate
    paint2 metal2 28.8 0 29.2 1.6
    via2 29.0 1.39
    paint2 metal3 [expr {$ccn_x + $cc_side}] 1.2 29.3 1.6

    # Join the Cc bottom plates and tie the Ct plates to the straps
    if {$stacked} {
        paint2 metal3 [expr {$ccp_x - 0.2}] [expr {$cc_y - 0.2}] [expr {$ccn_x + $cc_side + 0.2}] [expr {$cc_y + $cc_side + 0.2}]
    } else {
        paint2 metal3 [expr {$ccn_x - 0.2}] [expr {$cc_y - 0.2}] [expr {$ccn_x + $cc_side + 0.2}] [expr {$ccp_y + $cc_side + 0.2}]
    }
    set ctn_mid [expr {$ctn_y + $ct_side / 2.0}]
    paint2 metal3 0.6 [expr {$ctn_mid - 0.2}] $ct_x [expr {$ctn_mid + 0.2}]
    via2 1.0 $ctn_mid
    if {$ct_x >= 3.2} {
        set ctp_mid [expr {$ctp_y + $ct_side / 2.0}]
        paint2 metal3 2.1 [expr {$ctp_mid - 0.2}] $ct_x [expr {$ctp_mid + 0.2}]
        via2 2.5 $ctp_mid
    } else {
        # Put the via on a tab above the plate, because the vdd strap lies
        # under the MIM here
        paint2 metal3 2.1 $cap_top 2.9 [expr {$cap_top + 0.6}]
        via2 2.5 [expr {$cap_top + 0.39}]
    }

    # Draw the MIMs
    mim $ct_x $ctn_y $ct_side
    mim $ct_x $ctp_y $ct_side
    mim $ccn_x $cc_y $cc_side
    mim $ccp_x $ccp_y $cc_side

    # Bring the top plates to their landings
    set ct_edge [expr {$ct_x + $ct_side - 0.195}]
    set cc_edge [expr {$ccn_x + 0.195}]
    if {$stacked} {
        set ccp_top [expr {$cc_y + $cc_side - 0.4}]
        set ctn_bottom [expr {$ctn_y + 0.4}]
        set ctp_bottom [expr {$ctp_y + 0.4}]
        paint2 metal4 [expr {$column_gpp - 0.18}] $ccp_top [expr {$column_gpp + 0.18}] $pad_low
        paint2 metal4 [expr {$column_gnp - 0.18}] $ccp_top [expr {$column_gnp + 0.18}] $pad_low
        paint2 metal4 [expr {$column_snp - 0.18}] $pad_low [expr {$column_snp + 0.18}] $ctn_bottom
        paint2 metal4 [expr {$column_spp - 0.18}] $pad_high [expr {$column_spp + 0.18}] $ctp_bottom
        set pad(gpp) $pad_low
        set pad(gnp) $pad_low
        set pad(snp) $pad_low
        set pad(spp) $pad_high
    } else {
        set pad(snp) [expr {$ctn_y + 0.8}]
        set pad(gnp) [expr {$cc_y + 2.0}]
        set pad(spp) [expr {$ctp_y + 0.8}]
        set pad(gpp) [expr {$ccp_y + 2.0}]
        foreach net {snp spp} {
            set x [set column_$net]
            paint2 metal4 [expr {$ct_edge - 0.4}] [expr {$pad($net) - 0.18}] [expr {$x + 0.18}] [expr {$pad($net) + 0.18}]
        }
        foreach net {gnp gpp} {
            set x [set column_$net]
            paint2 metal4 [expr {$x - 0.18}] [expr {$pad($net) - 0.18}] [expr {$cc_edge + 0.4}] [expr {$pad($net) + 0.18}]
        }
    }
    foreach net {gpp snp spp gnp} {
        landing [set column_$net] $pad($net)
    }

    # Drop the landings to the device straps
    set targets(gpp) [list $lane_gate $lane_p]
    set targets(snp) [list $lane_n]
    set targets(spp) [list $lane_out]
    set targets(gnp) [list $lane_gate $line(gnp)]
    foreach net {gpp snp spp gnp} {
        set x [set column_$net]
        set ys [concat $targets($net) $pad($net)]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        paint2 metal2 [expr {$x - 0.185}] [expr {$low - 0.16}] [expr {$x + 0.185}] [expr {$high + 0.16}]
        foreach y $targets($net) {
            via1 $x $y
        }
    }

    # Label the ports
    set mirror 0
    pin inp metal2 28.8 0 29.2 0.4
    pin inn metal2 30.8 0 31.2 0.4
    pin outp metal2 28.8 [expr {$height - 0.4}] 29.2 $height
    pin outn metal2 30.8 [expr {$height - 0.4}] 31.2 $height
    foreach name $lines {
        if {$name ne "gnp"} {
            pin $name metal1 0.05 [expr {$line($name) - 0.15}] 0.45 [expr {$line($name) + 0.15}]
        }
    }
    set mirror 1

    select clear
    box values 0 0 0 0
    return $height
}

proc draw_cta {cell wnmos lnmos wpmos lpmos ct_side cc_side whold wswitch} {
    return [cta::draw_cta $cell $wnmos $lnmos $wpmos $lpmos $ct_side $cc_side $whold $wswitch]
}
