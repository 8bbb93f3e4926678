proc lna_load_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc lna_load_port {name index layer x1 y1 x2 y2} {
    lna_load_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc draw_lna_load {} {
    load lna_load
    select top cell
    edit

    # A second call redraws the cell from empty
    select area
    delete

    # RESISTOR ARRAY
    # Six strips of the kit generator inside its own guard ring. The outer
    # two are dummies, so the four load strips see the same neighbours.
    box 0.3um 0.3um 0.3um 0.3um
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_5p73_defaults] \
        {l 9.3 nx 6 guard 1}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 XR {*}$params

    # Offsets below are from the generator's drawing at w=5.73, l=9.3, where
    # the ring's centre line lies 0.265 um inside the cell's bounding box.
    set strap_height 3.0
    select cell XR
    set bounds [box values]
    set x0 [expr {[magic::i2u [lindex $bounds 0]] + 0.265}]
    set y0 [expr {[magic::i2u [lindex $bounds 1]] + 0.265}]
    set shift_x [expr {0.565 - $x0}]
    set shift_y [expr {$strap_height - 0.2 - $y0}]
    move [format %.3fum $shift_x] [format %.3fum $shift_y]
    set x0 0.565
    set y0 [expr {$strap_height - 0.2}]
    set cell_width [expr {$x0 + 38.175 + 0.3}]
    set cell_height [expr {$y0 + 14.855 + 0.3}]
    set pitch 6.21
    set strip_width 5.73

    # VSS STRAP
    lna_load_rect m1 0 0 $cell_width $strap_height
    lna_load_rect m2 0 0 $cell_width $strap_height
    lna_load_rect via1 0.2 0.2 [expr {$cell_width - 0.2}] [expr {$strap_height - 0.4}]
    lna_load_rect mcon [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x0 + 37.6}] [expr {$y0 + 0.085}]

    # VDD STRAP
    set pad_top_y1 [expr {$y0 + 11.92}]
    set pad_top_y2 [expr {$y0 + 13.965}]
    lna_load_rect m2 0 $pad_top_y1 $cell_width $cell_height
    lna_load_rect m1 0 [expr {$pad_top_y2 + 0.3}] $cell_width $cell_height
    lna_load_rect via1 0.2 [expr {$pad_top_y2 + 0.4}] [expr {$cell_width - 0.2}] [expr {$cell_height - 0.1}]

    # RFOUT BUS
    # Metal2 and metal3 in parallel for the full amplifier current
    set pad_bottom_y1 [expr {$y0 + 0.625}]
    set pad_bottom_y2 [expr {$y0 + 2.67}]
    set bus_y1 [expr {$y0 + 0.7}]
    set bus_y2 [expr {$bus_y1 + 3.0}]
    set bus_x2 [expr {$x0 + 5 * $pitch}]
    lna_load_rect m2 0 $bus_y1 $bus_x2 $bus_y2
    lna_load_rect m3 0 $bus_y1 $bus_x2 $bus_y2

    for {set i 1} {$i <= 4} {incr i} {
        set sx1 [expr {$x0 + 0.585 + $i * $pitch}]
        set sx2 [expr {$sx1 + $strip_width - 0.04}]
        lna_load_rect via1 [expr {$sx1 + 0.1}] [expr {$pad_bottom_y1 + 0.1}] [expr {$sx2 - 0.1}] [expr {$pad_bottom_y2 - 0.1}]
        lna_load_rect via2 [expr {$sx1 + 0.1}] [expr {$bus_y1 + 0.1}] [expr {$sx2 - 0.1}] [expr {$bus_y2 - 0.1}]
        lna_load_rect via1 [expr {$sx1 + 0.1}] [expr {$pad_top_y1 + 0.1}] [expr {$sx2 - 0.1}] [expr {$pad_top_y2 - 0.1}]
    }

    # DUMMIES TO VSS
    # Both ends of each dummy strip go to the ground strap, through a metal1
    # run over its own body.
    foreach i {0 5} {
        set sx1 [expr {$x0 + 0.585 + $i * $pitch}]
        set sx2 [expr {$sx1 + $strip_width - 0.04}]
        lna_load_rect m1 $sx1 [expr {$strap_height - 0.1}] $sx2 [expr {$pad_bottom_y1 + 0.1}]
        lna_load_rect m1 [expr {$sx1 + 2.0}] $pad_bottom_y2 [expr {$sx2 - 2.0}] $pad_top_y1
    }

    # PORTS
    lna_load_port VDD 1 m2 0 [expr {$cell_height - 3.0}] $cell_width $cell_height
    lna_load_port RFOUT 2 m3 0 $bus_y1 3.0 $bus_y2
    lna_load_port VSS 3 m2 0 0 $cell_width $strap_height
    port VDD use power
    port VSS use ground

    select clear
}
