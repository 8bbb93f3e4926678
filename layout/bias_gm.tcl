source [file join [file dirname [file normalize [info script]]] bias_draw.tcl]

proc bias_gm_gate_down {x pad_bottom y} {
    bias_paint m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$pad_bottom + 0.06}]
    bias_v1 $x $y
}

proc draw_bias_gm {} {
    load bias_gm
    select top cell
    edit
    select clear

    set width 54.0
    set height 58.5

    # DEVICE CELLS
    bias_device bias_gm nunit sky130_fd_pr__nfet_01v8 w 7 l 0.5 nf 6 botc 0 guard 0 ;# near-square W 42 unit
    bias_device bias_gm nside sky130_fd_pr__nfet_01v8 w 7 l 0.5 nf 2 botc 0 guard 0
    bias_device bias_gm nrow sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 6 botc 0 guard 0 ;# short dummy rows
    bias_device bias_gm ncorner sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 2 botc 0 guard 0
    bias_device bias_gm prow sky130_fd_pr__pfet_01v8 w 6 l 1 nf 30 botc 0 guard 0 ;# seven units and two dummies
    bias_device bias_gm rb sky130_fd_pr__res_high_po_2p85 l 8.48 nx 3 guard 0 ;# RB between two dummies
    bias_device bias_gm mp5 sky130_fd_pr__pfet_01v8 w 7.5 l 4 nf 1 botc 0 guard 0
    bias_device bias_gm mp6 sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 botc 0 guard 0
    bias_device bias_gm mp7 sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 botc 0 guard 0
    bias_device bias_gm mp8 sky130_fd_pr__pfet_01v8 w 0.42 l 1 nf 1 botc 0 guard 0
    bias_device bias_gm mn3 sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 botc 0 guard 0
    bias_device bias_gm mn4 sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 botc 0 guard 0
    bias_device bias_gm mn5 sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 botc 0 guard 0
    bias_device bias_gm mn6 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 botc 0 guard 0

    # RAILS AND GUARD RINGS
    bias_strap VSS 0 0 $width 3.0
    bias_strap VDD 0 [expr {$height - 3.0}] $width $height
    bias_ring psd psc 1.5 1.5 [expr {$width - 1.5}] 36.5 0.6
    bias_paint nwell 0.85 38.35 [expr {$width - 0.85}] 57.65
    bias_ring nsd nsc 1.5 39.0 [expr {$width - 1.5}] 57.0 0.6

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
        bias_place bias_gm nside $left_x $y
        bias_place bias_gm nside $right_x $y
    }
    foreach y [list $bottom_y $top_y] {
        bias_place bias_gm ncorner $left_x $y
        bias_place bias_gm ncorner $right_x $y
        foreach x $unit_x {
            bias_place bias_gm nrow $x $y
        }
    }
    foreach y $row_y {
        foreach x $unit_x {
            bias_place bias_gm nunit $x $y
        }
    }

    # dummy frame to VSS
    bias_paint m1 10.0 4.345 11.87 34.89
    bias_paint m1 30.96 4.345 32.83 34.89
    bias_paint m1 10.0 4.345 32.83 6.735
    bias_paint m1 10.0 32.5 32.83 34.89
    bias_paint m1 10.0 2.9 32.83 4.4

    # An inner ring keeps every channel of the array within 15 um of a tap (LU.2).
    bias_ring psd psc 9.3 3.7 33.53 36.5 0.6
    bias_paint m1 9.0 2.9 10.1 34.89
    bias_paint m1 32.7 2.9 33.83 34.89

    set gate_line 18.4
    set pgate_line 24.43
    set rbtop_line 34.25
    foreach y $row_y row {0 1 2} {
        # gate bus
        bias_paint m1 13.18 [expr {$y + 3.505}] 29.65 [expr {$y + 3.9}]
        bias_v1 $gate_line [expr {$y + 3.7}]
        bias_v2 $gate_line [expr {$y + 3.7}]

        # MN2 source and drain bars
        set rb_end [expr {$row == 2 ? 41.6 : 34.7}]
        bias_hwire m2 12.5 $rb_end [expr {$y - 2.6}] 0.5
        bias_hwire m2 12.5 30.3 [expr {$y + 0.8}] 0.5
        bias_v2 $rbtop_line [expr {$y - 2.6}]
        bias_v2 $pgate_line [expr {$y + 0.8}]

        foreach x $unit_x column {0 1 2} {
            set is_mn1 [expr {$row == 1 && $column == 1}]
            for {set strip 0} {$strip <= 6} {incr strip} {
                set sx [expr {$x - 2.37 + 0.79 * $strip}]
                if {$strip % 2 == 0} {
                    if {$is_mn1} {
                        bias_v1 $sx [expr {$y - 1.2}]
                    } else {
                        bias_v1 $sx [expr {$y - 2.6}]
                    }
                } elseif {$is_mn1} {
                    # MN1 diode
                    bias_paint m1 [expr {$sx - 0.115}] [expr {$y + 3.3}] [expr {$sx + 0.115}] [expr {$y + 3.6}]
                } else {
                    bias_v1 $sx [expr {$y + 0.8}]
                }
            }
        }
    }
    # MN1 source bar
    set y [lindex $row_y 1]
    bias_hwire m2 10.3 32.5 [expr {$y - 1.2}] 0.5
    bias_v1 $left_x [expr {$y - 1.2}]
    bias_v1 $right_x [expr {$y - 1.2}]

    bias_vwire m3 $gate_line 5.85 52.75 0.5
    bias_vwire m3 $pgate_line 11.8 47.85 0.5
    bias_vwire m3 $rbtop_line 8.35 25.4 0.5

    # RB AND ITS DUMMY STRIPS
    # RB is the middle strip.
    set rb_x 40.5
    set rb_y 19.97
    bias_place bias_gm rb $rb_x $rb_y
    bias_paint m1 35.765 [expr {$rb_y - 6.26}] 45.235 [expr {$rb_y - 4.215}]
    bias_paint m1 39.5 2.9 41.5 [expr {$rb_y - 6.0}]
    bias_paint m1 34.9 [expr {$rb_y - 6.26}] 35.4 [expr {$rb_y + 6.26}]
    bias_paint m1 34.9 [expr {$rb_y + 4.215}] 35.8 [expr {$rb_y + 6.26}]
    bias_paint m1 34.9 [expr {$rb_y - 6.26}] 35.8 [expr {$rb_y - 4.215}]
    bias_paint m1 45.6 [expr {$rb_y - 6.26}] 46.1 [expr {$rb_y + 6.26}]
    bias_paint m1 45.2 [expr {$rb_y + 4.215}] 46.1 [expr {$rb_y + 6.26}]
    bias_paint m1 45.2 [expr {$rb_y - 6.26}] 46.1 [expr {$rb_y - 4.215}]
    foreach x {39.6 40.5 41.4} {
        bias_v1 $x [expr {[lindex $row_y 2] - 2.6}]
    }

    # START-UP AND ENABLE NMOS
    set x 4.6
    # MN3 sleep pull-down
    bias_place bias_gm mn3 $x 6.2
    bias_paint m1 1.5 5.915 [expr {$x - 0.105}] 6.175
    set drain [bias_stub right [expr {$x + 0.335}] 6.045]
    bias_hwire m2 [expr {$drain - 0.2}] [expr {$gate_line + 0.25}] 6.045 0.3
    bias_v2 $gate_line 6.045
    set gate [bias_gate_up $x 6.935]
    bias_hwire m2 0.8 [expr {$x + 0.18}] $gate 0.3
    bias_v2 1.0 $gate
    bias_port ENIB m3 0 [expr {$gate - 1.0}] 2.0 [expr {$gate + 1.0}]

    # MN4 loop sense
    bias_place bias_gm mn4 $x 10.2
    bias_paint m1 1.5 9.915 [expr {$x - 0.28}] 10.175
    set drain [bias_stub right [expr {$x + 0.51}] 10.045]
    bias_hwire m2 [expr {$drain - 0.2}] 7.05 10.045 0.36
    bias_v2 6.8 10.045
    set gate [bias_gate_up $x 10.935]
    bias_hwire m2 [expr {$x - 0.18}] [expr {$gate_line + 0.25}] $gate 0.3
    bias_v2 $gate_line $gate

    # MN6 injection enable
    bias_place bias_gm mn6 $x 14.2
    bias_paint m1 1.5 13.915 [expr {$x - 0.105}] 14.175
    set drain [bias_stub right [expr {$x + 0.335}] 14.045]
    set gate [bias_gate_up $x 14.645]
    bias_hwire m2 [expr {$x - 0.18}] 8.8 $gate 0.3
    bias_v2 8.55 $gate
    bias_hwire m2 3.05 [expr {$drain + 0.13}] 14.045 0.3
    bias_vwire m2 3.2 13.895 18.795 0.3

    # MN5 start-up injection
    bias_place bias_gm mn5 $x 18.8
    set source [bias_stub left [expr {$x - 0.335}] 18.645]
    bias_hwire m2 3.05 [expr {$source + 0.13}] 18.645 0.3
    set drain [bias_stub right [expr {$x + 0.335}] 18.645]
    bias_hwire m2 [expr {$drain - 0.13}] 9.75 18.645 0.3
    bias_vwire m2 9.6 18.495 24.0 0.3
    bias_hwire m2 9.45 [expr {$pgate_line + 0.25}] 23.85 0.3
    bias_v2 $pgate_line 23.85
    set gate [bias_gate_up $x 20.035]
    bias_hwire m2 [expr {$x - 0.18}] 7.05 $gate 0.3
    bias_v2 6.8 $gate

    # DEAD and ENI lines
    bias_vwire m3 6.8 9.85 53.4 0.5
    bias_vwire m3 8.55 14.65 52.2 0.5
    bias_hwire m2 0.8 8.8 27.0 0.3
    bias_v2 1.0 27.0
    bias_v2 8.55 27.0
    bias_port ENI m3 0 26.0 2.0 28.0

    # PMOS MIRROR ROWS
    # Each row is one 30-finger device. Groups of four fingers make the W 24
    # units, neighbours share a VDD source, and the end fingers are dummies.
    # The unit order keeps every centroid on the middle column (A MP1, B MP2,
    # C MP3, D MP4, upper row C A D B D A C, lower row C B C A C B C).
    set row_x 30.8
    set lower_y 43.68
    set upper_y 51.68
    bias_place bias_gm prow $row_x $lower_y
    bias_place bias_gm prow $row_x $upper_y v
    set lower_nets {IREP PGATE IREP NGATE IREP PGATE IREP}
    set upper_nets {IREP NGATE IVC PGATE IVC NGATE IREP}
    array set lower_bar [list IREP 41.38 NGATE 42.78 PGATE 45.88]
    array set upper_bar [list IREP 53.98 NGATE 52.58 IVC 51.18 PGATE 49.48]
    for {set strip 0} {$strip <= 30} {incr strip} {
        set sx [expr {$row_x - 19.35 + 1.29 * $strip}]
        if {$strip % 2 == 1 || $strip == 0 || $strip == 30} {
            bias_paint m1 [expr {$sx - 0.115}] 39.2 [expr {$sx + 0.115}] 40.6
            bias_paint m1 [expr {$sx - 0.115}] 54.76 [expr {$sx + 0.115}] 55.6
        } else {
            set unit [expr {($strip - 1) / 4}]
            bias_v1 $sx $lower_bar([lindex $lower_nets $unit])
            bias_v1 $sx $upper_bar([lindex $upper_nets $unit])
        }
    }
    # dummy gates to VDD
    foreach sx [list [expr {$row_x - 19.35}] [expr {$row_x + 19.35}]] {
        set pad_side [expr {$sx < $row_x ? 0.45 : -0.45}]
        set a [expr {min($sx - 0.115, $sx + $pad_side)}]
        set b [expr {max($sx + 0.115, $sx + $pad_side)}]
        bias_paint m1 $a 46.4 $b 46.935
        bias_paint m1 $a 48.425 $b 48.96
    }
    # PGATE bus and plate
    bias_paint m1 12.905 46.705 48.695 48.655
    foreach x {14.0 19.0 24.0 29.0 34.0 39.0 44.0 48.0} {
        bias_v1 $x 47.68
    }
    bias_paint m2 12.3 45.28 49.3 50.08
    bias_paint m2 4.0 48.0 12.9 48.8
    bias_v2 $pgate_line 47.68

    bias_hwire m2 13.7 51.6 41.38 0.5
    bias_hwire m2 17.9 32.5 42.78 0.5
    bias_hwire m2 13.7 51.6 53.98 0.5
    bias_hwire m2 10.85 43.0 52.58 0.5
    bias_hwire m2 24.0 53.3 51.18 0.5
    bias_v2 $gate_line 42.78
    bias_v2 $gate_line 52.58

    # output ports
    bias_vwire m3 51.15 41.1 54.5 0.5
    bias_v2 51.15 41.38
    bias_v2 51.15 53.98
    bias_paint m3 50.9 53.5 54.0 54.5
    bias_port IREP m3 52.0 52.5 54.0 55.0
    bias_v2 53.0 51.18
    bias_port IVC m3 52.0 50.0 54.0 52.0

    # MP5 AND THE SMALL PMOS
    # MP5 is long (L 4) for the 1.5 uA of the one-shot.
    bias_place bias_gm mp5 6.0 44.5
    bias_paint m1 3.74 39.2 3.97 40.7
    set drain [bias_stub right 8.26 44.32]
    bias_hwire m2 0.8 [expr {$drain + 0.13}] 44.32 0.3
    bias_v2 1.0 44.32
    bias_port ITM m3 0 43.3 2.0 45.3
    bias_paint m1 7.32 48.26 7.68 48.52
    bias_v1 7.5 48.39

    # flipped so that sources rise into the VDD strap
    set y 53.0
    bias_place bias_gm mp8 3.4 $y v
    bias_place bias_gm mp8 5.6 $y v
    bias_place bias_gm mp7 7.6 $y v
    bias_place bias_gm mp6 9.3 $y v
    foreach sx {2.755 7.82 9.08} {
        bias_paint m1 [expr {$sx - 0.115}] 53.3 [expr {$sx + 0.115}] 55.6
    }
    # PULLUP and DEAD in met1
    bias_paint m1 3.5 52.535 4.16 52.765
    bias_paint m1 3.93 52.535 4.16 53.0
    bias_paint m1 4.15 53.05 4.85 53.31
    bias_paint m1 6.35 53.05 7.275 53.31
    bias_v1 6.8 53.18
    bias_v2 6.8 53.18

    # MP9 gate
    bias_gm_gate_down 5.6 52.535 52.0
    bias_vwire m2 5.6 50.65 52.18 0.3
    bias_hwire m2 5.45 11.15 50.8 0.3
    bias_vwire m2 11.0 50.65 52.83 0.3

    # MP7 and MP6 gates
    bias_gm_gate_down 7.6 52.535 52.0
    bias_gm_gate_down 9.3 52.245 52.0
    bias_hwire m2 7.42 9.48 52.0 0.36
    bias_v2 8.55 52.0

    # MP6 drain
    set drain [bias_stub right 9.635 53.18]
    bias_v2 $drain 53.18
    bias_vwire m3 $drain 48.4 53.18 0.36
    bias_v2 $drain 48.4

    select top cell
    select clear
}
