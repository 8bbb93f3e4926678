# HELPERS
proc bias_gm_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc bias_gm_paint {layer x1 y1 x2 y2} {
    set x1 [bias_gm_grid $x1]
    set y1 [bias_gm_grid $y1]
    set x2 [bias_gm_grid $x2]
    set y2 [bias_gm_grid $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via areas with the metal enclosures that Magic leaves out
proc bias_gm_via1 {x1 y1 x2 y2} {
    bias_gm_paint via1 $x1 $y1 $x2 $y2
    bias_gm_paint m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    bias_gm_paint m2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
}

proc bias_gm_via2 {x1 y1 x2 y2} {
    bias_gm_paint via2 $x1 $y1 $x2 $y2
    bias_gm_paint m2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    bias_gm_paint m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.025}] [expr {$x2 + 0.05}] [expr {$y2 + 0.025}]
}

# Single vias
proc bias_gm_v1 {x y} {
    bias_gm_via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bias_gm_v2 {x y} {
    bias_gm_via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Wires on a centre line
proc bias_gm_hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    bias_gm_paint $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc bias_gm_vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    bias_gm_paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Kit device cell under the cell prefix
# A device cell that another leaf already made with the same parameters keeps its name.
proc bias_gm_device {name generator args} {
    global bias_gm_cell
    set before [cellname list allcells]
    set instance bias_gm_gen_$name
    box values 0 0 0 0
    set parameters [dict merge [sky130::${generator}_defaults] $args]
    magic::gencell sky130::$generator $instance {*}$parameters
    set def [instance list celldef $instance]
    select cell $instance
    delete
    select clear
    if {[lsearch -exact $before $def] < 0} {
        cellname rename $def bias_gm_$name
        set def bias_gm_$name
    }
    set bias_gm_cell($name) $def
}

# Device placed by its own origin
proc bias_gm_place {name x y {orientation ""}} {
    global bias_gm_cell
    set x [bias_gm_grid $x]
    set y [bias_gm_grid $y]
    if {$orientation eq ""} {
        getcell $bias_gm_cell($name) child 0 0 parent ${x}um ${y}um
    } else {
        getcell $bias_gm_cell($name) $orientation child 0 0 parent ${x}um ${y}um
    }
    select clear
}

# Tap ring on a centre line
proc bias_gm_ring {diffusion contact x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    foreach {a b c d} [list \
            [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}] \
            [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}] \
            [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}] \
            [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]] {
        bias_gm_paint $diffusion $a $b $c $d
        bias_gm_paint li $a $b $c $d
        bias_gm_paint m1 $a $b $c $d
    }
    foreach {a b c d} [list \
            [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}] \
            [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}] \
            [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}] \
            [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]] {
        bias_gm_paint $contact $a $b $c $d
        bias_gm_paint mcon $a $b $c $d
    }
}

# Supply strap and port
proc bias_gm_strap {name x1 y1 x2 y2} {
    foreach layer {m1 m2 m3} {
        bias_gm_paint $layer $x1 $y1 $x2 $y2
    }
    bias_gm_via1 [expr {$x1 + 0.6}] [expr {$y1 + 0.8}] [expr {$x2 - 0.6}] [expr {$y2 - 0.8}]
    bias_gm_via2 [expr {$x1 + 0.6}] [expr {$y1 + 0.8}] [expr {$x2 - 0.6}] [expr {$y2 - 0.8}]
    bias_gm_port $name m3 $x1 $y1 $x2 $y2
}

proc bias_gm_port {name layer x1 y1 x2 y2} {
    bias_gm_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Stub and via1 beside a strip
proc bias_gm_stub {side strip_edge y} {
    if {$side eq "right"} {
        bias_gm_paint m1 [expr {$strip_edge - 0.01}] [expr {$y - 0.13}] [expr {$strip_edge + 0.62}] [expr {$y + 0.13}]
        bias_gm_v1 [expr {$strip_edge + 0.44}] $y
        return [expr {$strip_edge + 0.44}]
    }
    bias_gm_paint m1 [expr {$strip_edge - 0.62}] [expr {$y - 0.13}] [expr {$strip_edge + 0.01}] [expr {$y + 0.13}]
    bias_gm_v1 [expr {$strip_edge - 0.44}] $y
    return [expr {$strip_edge - 0.44}]
}

# Gate pad to via1
proc bias_gm_gate_up {x pad_top} {
    bias_gm_paint m1 [expr {$x - 0.18}] [expr {$pad_top - 0.1}] [expr {$x + 0.18}] [expr {$pad_top + 0.3}]
    bias_gm_v1 $x [expr {$pad_top + 0.25}]
    return [expr {$pad_top + 0.25}]
}

proc bias_gm_gate_down {x pad_bottom y} {
    bias_gm_paint m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$pad_bottom + 0.06}]
    bias_gm_v1 $x $y
}

proc draw_bias_gm {} {
    load bias_gm
    select top cell
    edit
    select clear

    set width 54.0
    set height 58.5

    # DEVICE CELLS
    bias_gm_device nunit sky130_fd_pr__nfet_01v8 w 7 l 0.5 nf 6 botc 0 guard 0 ;# near-square W 42 unit
    bias_gm_device nside sky130_fd_pr__nfet_01v8 w 7 l 0.5 nf 2 botc 0 guard 0
    bias_gm_device nrow sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 6 botc 0 guard 0 ;# short dummy rows
    bias_gm_device ncorner sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 2 botc 0 guard 0
    bias_gm_device prow sky130_fd_pr__pfet_01v8 w 6 l 1 nf 30 botc 0 guard 0 ;# seven units and two dummies
    bias_gm_device rb sky130_fd_pr__res_high_po_2p85 l 8.48 nx 3 guard 0 ;# RB between two dummies
    bias_gm_device mp5 sky130_fd_pr__pfet_01v8 w 7.5 l 4 nf 1 botc 0 guard 0
    bias_gm_device mp6 sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 botc 0 guard 0
    bias_gm_device mp7 sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 botc 0 guard 0
    bias_gm_device mp8 sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 botc 0 guard 0
    bias_gm_device mn3 sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 botc 0 guard 0
    bias_gm_device mn4 sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 botc 0 guard 0
    bias_gm_device mn5 sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 botc 0 guard 0
    bias_gm_device mn6 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 botc 0 guard 0

    # RAILS AND GUARD RINGS
    bias_gm_strap VSS 0 0 $width 3.0
    bias_gm_strap VDD 0 [expr {$height - 3.0}] $width $height
    bias_gm_ring psd psc 1.5 1.5 [expr {$width - 1.5}] 36.5 0.6
    bias_gm_paint nwell 0.85 38.35 [expr {$width - 0.85}] 57.65
    bias_gm_ring nsd nsc 1.5 39.0 [expr {$width - 1.5}] 57.0 0.6

    # NMOS PAIR ARRAY
    # MN1 is the centre unit of a 3 by 3 array of W 42 units and MN2 takes the
    # other eight. A frame of shorted dummies gives every unit the same
    # surroundings.
    set unit_x {15.385 21.415 27.445}
    set row_y {11.17 19.47 27.77}
    set left_x 10.935
    set right_x 31.895
    set bottom_y 5.5
    set top_y 33.655
    foreach y $row_y {
        bias_gm_place nside $left_x $y
        bias_gm_place nside $right_x $y
    }
    foreach y [list $bottom_y $top_y] {
        bias_gm_place ncorner $left_x $y
        bias_gm_place ncorner $right_x $y
        foreach x $unit_x {
            bias_gm_place nrow $x $y
        }
    }
    foreach y $row_y {
        foreach x $unit_x {
            bias_gm_place nunit $x $y
        }
    }

    # dummy frame to VSS
    bias_gm_paint m1 10.0 4.345 11.87 34.89
    bias_gm_paint m1 30.96 4.345 32.83 34.89
    bias_gm_paint m1 10.0 4.345 32.83 6.735
    bias_gm_paint m1 10.0 32.5 32.83 34.89
    bias_gm_paint m1 10.0 2.9 32.83 4.4

    # An inner ring keeps every channel of the array within 15 um of a tap (LU.2).
    bias_gm_ring psd psc 9.3 3.7 33.53 36.5 0.6
    bias_gm_paint m1 9.0 2.9 10.1 34.89
    bias_gm_paint m1 32.7 2.9 33.83 34.89

    set gate_line 18.4
    set pgate_line 24.43
    set rbtop_line 34.25
    foreach y $row_y row {0 1 2} {
        # gate bus
        bias_gm_paint m1 13.18 [expr {$y + 3.505}] 29.65 [expr {$y + 3.9}]
        bias_gm_v1 $gate_line [expr {$y + 3.7}]
        bias_gm_v2 $gate_line [expr {$y + 3.7}]

        # MN2 source and drain bars
        set rb_end [expr {$row == 2 ? 41.6 : 34.7}]
        bias_gm_hwire m2 12.5 $rb_end [expr {$y - 2.6}] 0.5
        bias_gm_hwire m2 12.5 30.3 [expr {$y + 0.8}] 0.5
        bias_gm_v2 $rbtop_line [expr {$y - 2.6}]
        bias_gm_v2 $pgate_line [expr {$y + 0.8}]

        foreach x $unit_x column {0 1 2} {
            set is_mn1 [expr {$row == 1 && $column == 1}]
            for {set strip 0} {$strip <= 6} {incr strip} {
                set sx [expr {$x - 2.37 + 0.79 * $strip}]
                if {$strip % 2 == 0} {
                    if {$is_mn1} {
                        bias_gm_v1 $sx [expr {$y - 1.2}]
                    } else {
                        bias_gm_v1 $sx [expr {$y - 2.6}]
                    }
                } elseif {$is_mn1} {
                    # MN1 diode
                    bias_gm_paint m1 [expr {$sx - 0.115}] [expr {$y + 3.3}] [expr {$sx + 0.115}] [expr {$y + 3.6}]
                } else {
                    bias_gm_v1 $sx [expr {$y + 0.8}]
                }
            }
        }
    }
    # MN1 source bar
    set y [lindex $row_y 1]
    bias_gm_hwire m2 10.3 32.5 [expr {$y - 1.2}] 0.5
    bias_gm_v1 $left_x [expr {$y - 1.2}]
    bias_gm_v1 $right_x [expr {$y - 1.2}]

    bias_gm_vwire m3 $gate_line 5.85 52.75 0.5
    bias_gm_vwire m3 $pgate_line 11.8 47.85 0.5
    bias_gm_vwire m3 $rbtop_line 8.35 25.4 0.5

    # RB AND ITS DUMMY STRIPS
    # RB is the middle strip.
    set rb_x 40.5
    set rb_y 19.97
    bias_gm_place rb $rb_x $rb_y
    bias_gm_paint m1 35.765 [expr {$rb_y - 6.26}] 45.235 [expr {$rb_y - 4.215}]
    bias_gm_paint m1 39.5 2.9 41.5 [expr {$rb_y - 6.0}]
    bias_gm_paint m1 34.9 [expr {$rb_y - 6.26}] 35.4 [expr {$rb_y + 6.26}]
    bias_gm_paint m1 34.9 [expr {$rb_y + 4.215}] 35.8 [expr {$rb_y + 6.26}]
    bias_gm_paint m1 34.9 [expr {$rb_y - 6.26}] 35.8 [expr {$rb_y - 4.215}]
    bias_gm_paint m1 45.6 [expr {$rb_y - 6.26}] 46.1 [expr {$rb_y + 6.26}]
    bias_gm_paint m1 45.2 [expr {$rb_y + 4.215}] 46.1 [expr {$rb_y + 6.26}]
    bias_gm_paint m1 45.2 [expr {$rb_y - 6.26}] 46.1 [expr {$rb_y - 4.215}]
    foreach x {39.6 40.5 41.4} {
        bias_gm_v1 $x [expr {[lindex $row_y 2] - 2.6}]
    }

    # START-UP AND ENABLE NMOS
    set x 4.6
    # MN3 sleep pull-down
    bias_gm_place mn3 $x 6.2
    bias_gm_paint m1 1.5 5.915 [expr {$x - 0.105}] 6.175
    set drain [bias_gm_stub right [expr {$x + 0.335}] 6.045]
    bias_gm_hwire m2 [expr {$drain - 0.2}] [expr {$gate_line + 0.25}] 6.045 0.3
    bias_gm_v2 $gate_line 6.045
    set gate [bias_gm_gate_up $x 6.935]
    bias_gm_hwire m2 0.8 [expr {$x + 0.18}] $gate 0.3
    bias_gm_v2 1.0 $gate
    bias_gm_port ENIB m3 0 [expr {$gate - 1.0}] 2.0 [expr {$gate + 1.0}]

    # MN4 loop sense
    bias_gm_place mn4 $x 10.2
    bias_gm_paint m1 1.5 9.915 [expr {$x - 0.28}] 10.175
    set drain [bias_gm_stub right [expr {$x + 0.51}] 10.045]
    bias_gm_hwire m2 [expr {$drain - 0.2}] 7.05 10.045 0.36
    bias_gm_v2 6.8 10.045
    set gate [bias_gm_gate_up $x 10.935]
    bias_gm_hwire m2 [expr {$x - 0.18}] [expr {$gate_line + 0.25}] $gate 0.3
    bias_gm_v2 $gate_line $gate

    # MN6 injection enable
    bias_gm_place mn6 $x 14.2
    bias_gm_paint m1 1.5 13.915 [expr {$x - 0.105}] 14.175
    set drain [bias_gm_stub right [expr {$x + 0.335}] 14.045]
    set gate [bias_gm_gate_up $x 14.645]
    bias_gm_hwire m2 [expr {$x - 0.18}] 8.8 $gate 0.3
    bias_gm_v2 8.55 $gate
    bias_gm_hwire m2 3.05 [expr {$drain + 0.13}] 14.045 0.3
    bias_gm_vwire m2 3.2 13.895 18.795 0.3

    # MN5 start-up injection
    bias_gm_place mn5 $x 18.8
    set source [bias_gm_stub left [expr {$x - 0.335}] 18.645]
    bias_gm_hwire m2 3.05 [expr {$source + 0.13}] 18.645 0.3
    set drain [bias_gm_stub right [expr {$x + 0.335}] 18.645]
    bias_gm_hwire m2 [expr {$drain - 0.13}] 9.75 18.645 0.3
    bias_gm_vwire m2 9.6 18.495 24.0 0.3
    bias_gm_hwire m2 9.45 [expr {$pgate_line + 0.25}] 23.85 0.3
    bias_gm_v2 $pgate_line 23.85
    set gate [bias_gm_gate_up $x 20.035]
    bias_gm_hwire m2 [expr {$x - 0.18}] 7.05 $gate 0.3
    bias_gm_v2 6.8 $gate

    # DEAD and ENI lines
    bias_gm_vwire m3 6.8 9.85 53.4 0.5
    bias_gm_vwire m3 8.55 14.65 52.2 0.5
    bias_gm_hwire m2 0.8 8.8 27.0 0.3
    bias_gm_v2 1.0 27.0
    bias_gm_v2 8.55 27.0
    bias_gm_port ENI m3 0 26.0 2.0 28.0

    # PMOS MIRROR ROWS
    # Each row is one 30-finger device. Groups of four fingers make the W 24
    # units, neighbours share a VDD source, and the end fingers are dummies.
    # The unit order keeps every centroid on the middle column (A MP1, B MP2,
    # C MP3, D MP4, upper row C A D B D A C, lower row C B C A C B C).
    set row_x 30.8
    set lower_y 43.68
    set upper_y 51.68
    bias_gm_place prow $row_x $lower_y
    bias_gm_place prow $row_x $upper_y v
    set lower_nets {IREP PGATE IREP NGATE IREP PGATE IREP}
    set upper_nets {IREP NGATE IVC PGATE IVC NGATE IREP}
    array set lower_bar [list IREP 41.38 NGATE 42.78 PGATE 45.88]
    array set upper_bar [list IREP 53.98 NGATE 52.58 IVC 51.18 PGATE 49.48]
    for {set strip 0} {$strip <= 30} {incr strip} {
        set sx [expr {$row_x - 19.35 + 1.29 * $strip}]
        if {$strip % 2 == 1 || $strip == 0 || $strip == 30} {
            bias_gm_paint m1 [expr {$sx - 0.115}] 39.2 [expr {$sx + 0.115}] 40.6
            bias_gm_paint m1 [expr {$sx - 0.115}] 54.76 [expr {$sx + 0.115}] 55.6
        } else {
            set unit [expr {($strip - 1) / 4}]
            bias_gm_v1 $sx $lower_bar([lindex $lower_nets $unit])
            bias_gm_v1 $sx $upper_bar([lindex $upper_nets $unit])
        }
    }
    # dummy gates to VDD
    foreach sx [list [expr {$row_x - 19.35}] [expr {$row_x + 19.35}]] {
        set pad_side [expr {$sx < $row_x ? 0.45 : -0.45}]
        set a [expr {min($sx - 0.115, $sx + $pad_side)}]
        set b [expr {max($sx + 0.115, $sx + $pad_side)}]
        bias_gm_paint m1 $a 46.4 $b 46.935
        bias_gm_paint m1 $a 48.425 $b 48.96
    }
    # PGATE bus and plate
    bias_gm_paint m1 12.905 46.705 48.695 48.655
    foreach x {14.0 19.0 24.0 29.0 34.0 39.0 44.0 48.0} {
        bias_gm_v1 $x 47.68
    }
    bias_gm_paint m2 12.3 45.28 49.3 50.08
    bias_gm_paint m2 4.0 48.0 12.9 48.8
    bias_gm_v2 $pgate_line 47.68

    bias_gm_hwire m2 13.7 51.6 41.38 0.5
    bias_gm_hwire m2 17.9 32.5 42.78 0.5
    bias_gm_hwire m2 13.7 51.6 53.98 0.5
    bias_gm_hwire m2 10.85 43.0 52.58 0.5
    bias_gm_hwire m2 24.0 53.3 51.18 0.5
    bias_gm_v2 $gate_line 42.78
    bias_gm_v2 $gate_line 52.58

    # output ports
    bias_gm_vwire m3 51.15 41.1 54.5 0.5
    bias_gm_v2 51.15 41.38
    bias_gm_v2 51.15 53.98
    bias_gm_paint m3 50.9 53.5 54.0 54.5
    bias_gm_port IREP m3 52.0 52.5 54.0 55.0
    bias_gm_v2 53.0 51.18
    bias_gm_port IVC m3 52.0 50.0 54.0 52.0

    # MP5 AND THE SMALL PMOS
    # MP5 is long (L 4) for the 1.5 uA of the one-shot.
    bias_gm_place mp5 6.0 44.5
    bias_gm_paint m1 3.74 39.2 3.97 40.7
    set drain [bias_gm_stub right 8.26 44.32]
    bias_gm_hwire m2 0.8 [expr {$drain + 0.13}] 44.32 0.3
    bias_gm_v2 1.0 44.32
    bias_gm_port ITM m3 0 43.3 2.0 45.3
    bias_gm_paint m1 7.32 48.26 7.68 48.52
    bias_gm_v1 7.5 48.39

    # flipped so that sources rise into the VDD strap
    set y 53.0
    bias_gm_place mp8 3.4 $y v
    bias_gm_place mp8 5.6 $y v
    bias_gm_place mp7 7.6 $y v
    bias_gm_place mp6 9.3 $y v
    foreach sx {2.755 7.82 9.08} {
        bias_gm_paint m1 [expr {$sx - 0.115}] 53.3 [expr {$sx + 0.115}] 55.6
    }
    # PULLUP and DEAD in met1
    bias_gm_paint m1 3.5 52.535 4.16 52.765
    bias_gm_paint m1 3.93 52.535 4.16 53.0
    bias_gm_paint m1 4.15 53.05 4.85 53.31
    bias_gm_paint m1 6.35 53.05 7.275 53.31
    bias_gm_v1 6.8 53.18
    bias_gm_v2 6.8 53.18

    # MP9 gate
    bias_gm_gate_down 5.6 52.535 52.0
    bias_gm_vwire m2 5.6 50.65 52.18 0.3
    bias_gm_hwire m2 5.45 11.15 50.8 0.3
    bias_gm_vwire m2 11.0 50.65 52.83 0.3

    # MP7 and MP6 gates
    bias_gm_gate_down 7.6 52.535 52.0
    bias_gm_gate_down 9.3 52.245 52.0
    bias_gm_hwire m2 7.42 9.48 52.0 0.36
    bias_gm_v2 8.55 52.0

    # MP6 drain
    set drain [bias_gm_stub right 9.635 53.18]
    bias_gm_v2 $drain 53.18
    bias_gm_vwire m3 $drain 48.4 53.18 0.36
    bias_gm_v2 $drain 48.4

    select top cell
    select clear
}
