proc lna_cascode_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# p+ tap strip with local interconnect and metal1
proc lna_cascode_tap {x1 y1 x2 y2} {
    lna_cascode_rect psd $x1 $y1 $x2 $y2
    lna_cascode_rect li $x1 $y1 $x2 $y2
    lna_cascode_rect m1 $x1 $y1 $x2 $y2
    lna_cascode_rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    lna_cascode_rect mcon [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# The strips are 0.23 um wide, so metal1 is widened around each via1
proc lna_cascode_strip_via {cx y1 y2} {
    lna_cascode_rect m1 [expr {$cx - 0.13}] [expr {$y1 - 0.06}] [expr {$cx + 0.13}] [expr {$y2 + 0.06}]
    lna_cascode_rect via1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
}

proc lna_cascode_nfet {name x y nf args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    set params [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [dict create w 5 l 0.15 nf $nf guard 0] $args]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$params
}

proc lna_cascode_port {name index layer x1 y1 x2 y2} {
    lna_cascode_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc draw_lna_cascode {} {
    load lna_cascode
    select top cell
    edit

    # A second call redraws the cell from empty
    select area
    delete

    # GEOMETRY
    # Finger pitch, strip offset and pad heights are those of the kit's
    # nfet_01v8 generator at w=5, l=0.15.
    set pitch 0.48
    set strip_offset 0.145
    set rows 5
    set row_pitch 6.4
    set nf1 28                  ;# 140 fingers of M1 in five rows
    set nf2 14                  ;# 70 fingers of M2 in five rows
    set width1 [expr {($nf1 - 1) * $pitch + 0.77}]
    set width2 [expr {($nf2 - 1) * $pitch + 0.77}]
    set dummy_width 0.77

    set ring_left 0.3
    set ng_spine_x1 1.2
    set ng_spine_x2 2.0
    set dummy_left_x 2.4
    set m1_x1 [expr {$dummy_left_x + $dummy_width + 0.27}]
    set m1_x2 [expr {$m1_x1 + $width1}]
    set dummy_right_x [expr {$m1_x2 + 0.27}]
    set bar_x1 [expr {$dummy_right_x + $dummy_width + 0.39}]
    set bar_x2 [expr {$bar_x1 + 0.6}]
    set m2_x1 [expr {$bar_x2 + 0.4}]
    set m2_x2 [expr {$m2_x1 + $width2}]
    set vcas_spine_x1 [expr {$m2_x2 + 0.29}]
    set vcas_spine_x2 [expr {$vcas_spine_x1 + 0.8}]
    set ring_right_x1 [expr {$vcas_spine_x2 + 0.3}]
    set ring_right_x2 [expr {$ring_right_x1 + 0.6}]
    set cell_width [expr {$ring_right_x2 + 0.3}]

    set strap_height 3.0
    set row0_y [expr {$strap_height + 0.3 + 0.85}]
    set top_bus_y2 [expr {$row0_y + ($rows - 1) * $row_pitch + 6.69}]
    set ring_top_y1 [expr {$top_bus_y2 + 0.31}]
    set ring_top_y2 [expr {$ring_top_y1 + 0.6}]
    set cell_height [expr {$ring_top_y2 + 0.3}]

    # DEVICES
    # Each row holds one section of M1 and one of M2, so MID stays a short
    # metal2 run inside the row. M1 sits at the left edge beside the bias
    # replica, with a grounded dummy at each end of every section.
    # Metal1 covers only the lower 55% of the outer strips and the upper 40%
    # of the inner ones, so no NS or RFOUT strip runs beside a MID strip in
    # metal1. That halves the wiring capacitance on MID.
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$row0_y + $r * $row_pitch}]
        lna_cascode_nfet XM1_$r $m1_x1 $y $nf1 viadrn +55 viasrc -40
        lna_cascode_nfet XM2_$r $m2_x1 $y $nf2 viadrn +55 viasrc -40
        lna_cascode_nfet XDL_$r $dummy_left_x $y 1 viasrc 0 viadrn 0 viagate 0
        lna_cascode_nfet XDR_$r $dummy_right_x $y 1 viasrc 0 viadrn 0 viagate 0
    }

    # GUARD RING AND VSS STRAP
    lna_cascode_rect m1 0 0 $cell_width $strap_height
    lna_cascode_rect m2 0 0 $cell_width $strap_height
    lna_cascode_rect via1 0.2 0.2 [expr {$cell_width - 0.2}] [expr {$strap_height - 0.2}]
    set ring_y1 [expr {$strap_height - 0.6}]
    lna_cascode_tap $ring_left $ring_y1 $ring_right_x2 $strap_height
    lna_cascode_tap $ring_left $ring_top_y1 $ring_right_x2 $ring_top_y2
    lna_cascode_tap $ring_left $ring_y1 [expr {$ring_left + 0.6}] $ring_top_y2
    lna_cascode_tap $ring_right_x1 $ring_y1 $ring_right_x2 $ring_top_y2
    # The bar between the devices also ties the inner dummies to ground
    lna_cascode_tap $bar_x1 $ring_y1 $bar_x2 $ring_top_y2

    # DUMMIES TO GROUND
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$row0_y + $r * $row_pitch}]
        lna_cascode_rect li $dummy_left_x $y [expr {$dummy_left_x + $dummy_width}] [expr {$y + 5.88}]
        lna_cascode_rect li $ring_left [expr {$y + 2.2}] [expr {$dummy_left_x + 0.3}] [expr {$y + 3.2}]
        lna_cascode_rect li $dummy_right_x $y [expr {$dummy_right_x + $dummy_width}] [expr {$y + 5.88}]
        lna_cascode_rect li [expr {$dummy_right_x + 0.4}] [expr {$y + 2.2}] $bar_x2 [expr {$y + 3.2}]
    }

    # GATE BUSES
    # Alternate fingers are contacted at the top and the bottom, so a metal1
    # bus runs under, between and over the rows and ends on a spine.
    for {set k 0} {$k <= $rows} {incr k} {
        set y1 [expr {$row0_y + $k * $row_pitch - 0.85}]
        if {$k > 0} {set y1 [expr {$row0_y + ($k - 1) * $row_pitch + 5.58}]}
        set y2 [expr {$row0_y + $k * $row_pitch + 0.29}]
        if {$k == $rows} {set y2 $top_bus_y2}
        lna_cascode_rect m1 $ng_spine_x1 $y1 $m1_x2 $y2
        lna_cascode_rect m1 $m2_x1 $y1 $vcas_spine_x2 $y2
    }
    set spine_y1 [expr {$row0_y - 0.85}]
    lna_cascode_rect m1 $ng_spine_x1 $spine_y1 $ng_spine_x2 $top_bus_y2
    lna_cascode_rect m1 $vcas_spine_x1 $spine_y1 $vcas_spine_x2 $top_bus_y2

    # SOURCE AND DRAIN STRAPS
    # Outer strips of M1 are NS and of M2 RFOUT, the inner strips of both
    # are MID. The MID strap is kept narrow to limit its capacitance.
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$row0_y + $r * $row_pitch}]
        set low1 [expr {$y + 0.55}]
        set low2 [expr {$y + 2.85}]
        set mid1 [expr {$y + 3.7}]
        set mid2 [expr {$y + 5.2}]
        lna_cascode_rect m2 $m1_x1 $low1 $m1_x2 $low2
        lna_cascode_rect m2 $m2_x1 $low1 $m2_x2 $low2
        lna_cascode_rect m2 [expr {$m1_x1 + $pitch}] $mid1 [expr {$m2_x2 - $pitch}] $mid2
        for {set i 0} {$i <= $nf1} {incr i} {
            set cx [expr {$m1_x1 + $strip_offset + $i * $pitch}]
            if {$i % 2 == 0} {
                lna_cascode_strip_via $cx [expr {$low1 + 0.1}] [expr {$low2 - 0.1}]
            } else {
                lna_cascode_strip_via $cx [expr {$mid1 + 0.1}] [expr {$mid2 - 0.1}]
            }
        }
        for {set i 0} {$i <= $nf2} {incr i} {
            set cx [expr {$m2_x1 + $strip_offset + $i * $pitch}]
            if {$i % 2 == 0} {
                lna_cascode_strip_via $cx [expr {$low1 + 0.1}] [expr {$low2 - 0.1}]
            } else {
                lna_cascode_strip_via $cx [expr {$mid1 + 0.1}] [expr {$mid2 - 0.1}]
            }
        }
    }

    # METAL3 COLLECTORS
    set ns_x1 [expr {($m1_x1 + $m1_x2) / 2.0 - 3.0}]
    set ns_x2 [expr {$ns_x1 + 6.0}]
    set mid_x1 [expr {$dummy_right_x + 0.1}]
    set mid_x2 [expr {$bar_x2 + 0.6}]
    set out_x1 [expr {$m2_x2 - 2.7}]
    set first_y [expr {$row0_y + 0.55}]
    set last_y [expr {$row0_y + ($rows - 1) * $row_pitch + 2.85}]
    set last_mid_y [expr {$row0_y + ($rows - 1) * $row_pitch + 5.2}]
    lna_cascode_rect m3 $ns_x1 0 $ns_x2 $last_y
    lna_cascode_rect m3 $mid_x1 [expr {$row0_y + 3.7}] $mid_x2 $last_mid_y
    lna_cascode_rect m3 $out_x1 $first_y $cell_width $last_y
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$row0_y + $r * $row_pitch}]
        lna_cascode_rect via2 [expr {$ns_x1 + 0.1}] [expr {$y + 0.7}] [expr {$ns_x2 - 0.1}] [expr {$y + 2.7}]
        lna_cascode_rect via2 [expr {$mid_x1 + 0.1}] [expr {$y + 3.8}] [expr {$mid_x2 - 0.1}] [expr {$y + 5.1}]
        lna_cascode_rect via2 [expr {$out_x1 + 0.1}] [expr {$y + 0.7}] [expr {$m2_x2 - 0.1}] [expr {$y + 2.7}]
    }

    # GATE PORT STACKS
    set ng_y1 [expr {$row0_y + 2 * $row_pitch + 1.5}]
    set ng_y2 [expr {$ng_y1 + 3.0}]
    lna_cascode_rect m2 $ng_spine_x1 $ng_y1 $ng_spine_x2 $ng_y2
    lna_cascode_rect via1 [expr {$ng_spine_x1 + 0.1}] [expr {$ng_y1 + 0.1}] [expr {$ng_spine_x2 - 0.1}] [expr {$ng_y2 - 0.1}]
    lna_cascode_rect via2 [expr {$ng_spine_x1 + 0.1}] [expr {$ng_y1 + 0.1}] [expr {$ng_spine_x2 - 0.1}] [expr {$ng_y2 - 0.1}]
    set vcas_y1 [expr {$top_bus_y2 - 1.1}]
    lna_cascode_rect m2 $vcas_spine_x1 $vcas_y1 $vcas_spine_x2 $top_bus_y2
    lna_cascode_rect via1 [expr {$vcas_spine_x1 + 0.1}] [expr {$vcas_y1 + 0.1}] [expr {$vcas_spine_x2 - 0.1}] [expr {$top_bus_y2 - 0.1}]
    lna_cascode_rect via2 [expr {$vcas_spine_x1 + 0.1}] [expr {$vcas_y1 + 0.1}] [expr {$vcas_spine_x2 - 0.1}] [expr {$top_bus_y2 - 0.1}]

    # PORTS
    lna_cascode_port RFOUT 1 m3 [expr {$cell_width - 3.0}] $first_y $cell_width $last_y
    lna_cascode_port NG 2 m3 0 $ng_y1 [expr {$ng_spine_x2 + 0.3}] $ng_y2
    lna_cascode_port NS 3 m3 $ns_x1 0 $ns_x2 $strap_height
    lna_cascode_port VCAS 4 m3 [expr {$vcas_spine_x1 - 0.3}] [expr {$vcas_y1 - 0.1}] $cell_width $cell_height
    lna_cascode_port VSS 5 m2 0 0 $cell_width $strap_height
    port VSS use ground

    select clear
}
