proc match_caps_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc match_caps_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Places one MIM with its bounding box at (x, y). The kit generator puts the
# capm 0.2 um inside the met3 plate and the plate contact on the right.
proc match_caps_mim {name size x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
    select clear
}

proc draw_match_caps {} {
    set savedunits [units]
    set savedsnap [snap]
    units internal
    snap internal
    if {[cellname list exists match_caps] == 0} {
        cellname create match_caps
    }
    load match_caps
    edit

    set unit 30.0
    set small 22.0
    set tab 3.0
    set pitch [expr {$unit + 1.86}]
    set inset 0.395

    # CC UNITS
    # The met3 plates abut, so the three bottom plates form one RFIN sheet.
    for {set i 0} {$i < 3} {incr i} {
        match_caps_mim Cc$i $unit [expr {$tab + $i * $pitch}] 0
    }

    # C1 UNIT
    # The 1.5 um gap keeps each plate 1.34 um from the other capm. C1 grows leftward from a
    # fixed right edge, so the NB pad stays where the core and band_switch meet it.
    set c1x [expr {$tab + 3 * $pitch + 1.5 + 24.0 - $small}]
    set c1y [expr {($unit - $small) / 2.0}]
    match_caps_mim C1 $small $c1x $c1y
    set c1right [expr {$c1x + $small + 1.86}]

    # TOP PLATES ON MET4
    # A strap above the units joins the NA plates, clear of the RFIN plate
    # contacts that the generator draws on met4 between the units.
    set strap1 [expr {$unit + 1.8}]
    set strap2 [expr {$strap1 + 3.0}]
    for {set i 0} {$i < 3} {incr i} {
        set x1 [expr {$tab + $i * $pitch + $inset}]
        match_caps_paint metal4 $x1 [expr {$unit - 1.0}] [expr {$x1 + $unit - 0.39}] $strap2
    }
    match_caps_paint metal4 [expr {$tab + $inset}] $strap1 \
        [expr {$tab + 2 * $pitch + $unit + 0.005}] $strap2
    match_caps_paint metal4 [expr {$c1x + $inset}] [expr {$c1y + $small - 1.0}] \
        [expr {$c1x + $small + 0.005}] $strap2

    # PORTS
    # NA and NG drop to met3 through via3 under their straps at the top edge.
    foreach {name x1} [list NA [expr {$tab + $pitch + 10.0}] NG [expr {$c1x + 7.0}]] {
        set x2 [expr {$x1 + 10.0}]
        match_caps_paint metal3 $x1 $strap1 $x2 $strap2
        match_caps_paint via3 [expr {$x1 + 0.2}] [expr {$strap1 + 0.2}] \
            [expr {$x2 - 0.2}] [expr {$strap2 - 0.2}]
        match_caps_port $name metal3 $x1 $strap1 $x2 $strap2
    }

    match_caps_paint metal3 0 7.7 [expr {$tab + 0.1}] 22.7
    match_caps_port RFIN metal3 0 7.7 $tab 22.7

    set nby1 [expr {$c1y + 4.7}]
    set nby2 [expr {$c1y + $small + 0.4 - 4.7}]
    match_caps_paint metal3 [expr {$c1right - 0.1}] $nby1 [expr {$c1right + $tab}] $nby2
    match_caps_port NB metal3 $c1right $nby1 [expr {$c1right + $tab}] $nby2

    select top cell
    units {*}$savedunits
    snap $savedsnap
}
