source [file join [file dirname [file normalize [info script]]] bias_draw.tcl]

# via2 and via3 from metal2 up to metal4 at a point
proc band_switch_up {x y} {
    bias_v2 $x $y
    bias_paint m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    bias_paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    bias_paint m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc band_switch_strip_via {cx y1 y2} {
    bias_paint m1 [expr {$cx - 0.13}] [expr {$y1 - 0.06}] [expr {$cx + 0.13}] [expr {$y2 + 0.06}]
    bias_paint via1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
}

proc band_switch_port {name index layer x1 y1 x2 y2} {
    bias_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc draw_band_switch {} {
    global band_switch_pin
    load band_switch
    select top cell
    edit
    select area
    delete

    set units 4                 ;# MIM units of 30 by 30 um in each blocking capacitor
    set fingers 12              ;# MSW fingers of 5 um, an even count so SA has the fewer strips
    set width 291.075           ;# the core's width
    set pitch_x 31.86
    set col_right 258.88        ;# the device column starts here
    set pitch_y 33.4
    set row0_y 5.0
    set row1_y [expr {$row0_y + $pitch_y}]
    set top [expr {$row1_y + 32.1}]

    # NB and NG terminals on the bottom edge, over the pads of match_caps
    set nb_x1 233.86
    set nb_x2 236.86
    set ng_x1 218.0
    set ng_x2 222.0
    set channel_x1 224.0

    # DEVICE CELLS
    bias_device band_switch mim sky130_fd_pr__cap_mim_m3_1 w 30 l 30
    bias_device band_switch msw sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf $fingers guard 0
    bias_device band_switch dummy sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0
    bias_device band_switch hold sky130_fd_pr__res_high_po_0p35 l 19 nx 3 guard 0 ;# outer strips are dummies
    bias_device band_switch charge sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 botc 0 guard 0
    bias_device band_switch n1 sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 botc 0 guard 0
    bias_device band_switch n2 sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 botc 0 guard 0
    bias_device band_switch p1 sky130_fd_pr__pfet_01v8 w 1 l 0.25 nf 1 topc 0 guard 0
    bias_device band_switch p2 sky130_fd_pr__pfet_01v8 w 4 l 0.25 nf 1 topc 0 guard 0

    # BLOCKING CAPACITORS
    # CBA takes the lower row and CBB the upper one, both ending at the device column. The
    # lower row's last unit sits over the NB terminal and the others stop left of a channel,
    # through which NG drops from CBB to its terminal.
    for {set c 0} {$c < $units} {incr c} {
        set unit_x(1,$c) [expr {$col_right - ($units - $c) * $pitch_x}]
        set unit_x(0,$c) [expr {$channel_x1 - ($units - 1 - $c) * $pitch_x}]
    }
    set unit_x(0,[expr {$units - 1}]) [expr {$col_right - $pitch_x}]
    foreach r {0 1} y [list $row0_y $row1_y] {
        for {set c 0} {$c < $units} {incr c} {
            bias_place band_switch mim [expr {$unit_x($r,$c) + $pitch_x / 2.0}] [expr {$y + 15.2}]
        }
        # Neighbours that abut share the bottom plate, and their top plates meet on a metal4
        # bridge above the kit cell, 0.4 um clear of its bottom-plate contact at the right.
        for {set c 1} {$c < $units} {incr c} {
            set x1 $unit_x($r,[expr {$c - 1}])
            set x2 $unit_x($r,$c)
            if {$x2 - $x1 > $pitch_x + 0.01} continue
            bias_paint m3 [expr {$x1 + 31.8}] $y [expr {$x2 + 0.06}] [expr {$y + 30.4}]
            bias_paint m4 [expr {$x1 + 29.5}] [expr {$y + 29.9}] [expr {$x1 + 30.005}] [expr {$y + 31.95}]
            bias_paint m4 [expr {$x1 + 29.5}] [expr {$y + 30.75}] [expr {$x2 + 0.9}] [expr {$y + 31.95}]
            bias_paint m4 [expr {$x2 + 0.395}] [expr {$y + 29.9}] [expr {$x2 + 0.9}] [expr {$y + 31.95}]
        }
    }

    # CBA ACROSS THE CHANNEL
    # The bottom plates meet on a narrow metal3 strip. NB rises on metal4 straight into the
    # unit over its terminal and runs left below the row into the next one, under the NG pad.
    set last [expr {$units - 1}]
    set inner $unit_x(0,[expr {$units - 2}])
    bias_paint m3 [expr {$inner + 31.8}] $row0_y [expr {$unit_x(0,$last) + 0.06}] [expr {$row0_y + 2.0}]
    bias_paint m3 $nb_x1 0 $nb_x2 1.5
    bias_paint via3 [expr {$nb_x1 + 0.2}] 0.2 [expr {$nb_x2 - 0.2}] 1.3
    bias_paint m4 $nb_x1 0 $nb_x2 [expr {$row0_y + 2.0}]
    bias_paint m4 [expr {$inner + 20.0}] 1.0 $nb_x1 2.4
    bias_paint m4 [expr {$inner + 20.0}] 1.0 [expr {$inner + 23.5}] [expr {$row0_y + 0.5}]

    # NG
    # Down the channel on metal4 from the CBB unit above, 0.3 um clear of the bottom-plate
    # contact of the CBA unit on its left, then below the row on metal5 over the NB strip to
    # the terminal. A metal5 run over the last CBB unit carries NG to the right edge; its via4
    # row sits on a metal4 landing above the plate, since Magic refuses a via4 of the parent
    # over the via3 that the kit cell puts on the top plate.
    set drop_x1 [expr {$channel_x1 + 0.3}]
    set drop_x2 [expr {$channel_x1 + 2.0}]
    bias_paint m4 $drop_x1 2.8 $drop_x2 [expr {$row1_y + 1.5}]
    bias_paint via4 [expr {$drop_x1 + 0.2}] 3.0 [expr {$drop_x2 - 0.2}] 4.4
    bias_paint m5 $ng_x1 2.8 $drop_x2 4.6
    bias_paint m5 $ng_x1 0 $ng_x2 4.6
    set x1 $unit_x(1,$last)
    bias_paint m4 [expr {$x1 + 0.395}] [expr {$row1_y + 29.9}] [expr {$x1 + 30.005}] [expr {$row1_y + 32.0}]
    bias_paint via4 [expr {$x1 + 1.0}] [expr {$row1_y + 30.5}] [expr {$x1 + 29.0}] [expr {$row1_y + 31.9}]
    bias_paint m5 [expr {$x1 + 0.4}] [expr {$row1_y + 30.2}] $width $top
    set ng_y [expr {$row1_y + 31.15}]

    # DEVICE COLUMN
    # Right of the capacitors, from the bottom: RHA and MFA on SA, MSW across the row
    # boundary (SA below, SB above), RHB and MFB on SB, with the two inverters beside them.
    set bx $col_right
    set strap_x1 [expr {$bx + 1.2}]
    set strap_x2 [expr {$bx + 26.6}]
    set tap_left [expr {$bx + 1.2}]
    set tap_right [expr {$bx + 6.0}]
    set hold_x [expr {$bx + 3.9}]
    set charge_x [expr {$bx + 10.1}]
    set vdd_x [expr {$bx + 13.62}]
    set fc_x [expr {$bx + 19.6}]
    set swg_x [expr {$bx + 25.0}]
    set vss_x [expr {$bx + 24.02}]

    # VSS straps and taps
    bias_paint m1 $strap_x1 3.5 $strap_x2 6.0
    bias_paint m2 $strap_x1 3.5 $strap_x2 6.0
    bias_paint via1 [expr {$strap_x1 + 0.2}] 3.7 [expr {$strap_x2 - 0.2}] 5.8
    bias_paint m1 $strap_x1 66.5 $strap_x2 68.0
    bias_tap psd psc [expr {$strap_x1 + 0.3}] 66.95 [expr {$strap_x2 - 0.3}] 67.55
    bias_tap psd psc [expr {$strap_x1 + 0.3}] 4.45 [expr {$vss_x - 1.5}] 5.05
    bias_tap psd psc $tap_left 6.0 [expr {$tap_left + 0.6}] 66.5
    bias_tap psd psc $tap_right 6.0 [expr {$tap_right + 0.6}] 31.7
    bias_tap psd psc $tap_right 40.3 [expr {$tap_right + 0.6}] 66.5

    # MSW
    # The fingers sit between a dummy at each end; the dummies are covered in local interconnect
    # and tied to the ring. Drains (SA, one strip fewer) meet a metal2 bar below the middle,
    # sources (SB) one above it, and metal3 collectors carry both to the plates.
    set half [expr {$fingers * 0.24}]
    set xc [expr {$bx + 9.12}]
    set yc 36.0
    bias_place band_switch msw $xc $yc
    foreach side {-1 1} {
        set dx [expr {$xc + $side * ($half + 0.8)}]
        bias_place band_switch dummy $dx $yc
        bias_paint li [expr {$dx - 0.385}] [expr {$yc - 2.94}] [expr {$dx + 0.385}] [expr {$yc + 2.94}]
    }
    bias_paint li [expr {$tap_left + 0.3}] [expr {$yc - 0.5}] [expr {$xc - ($half + 0.8)}] [expr {$yc + 0.5}]
    bias_ring psd psc [expr {$tap_left + 0.3}] [expr {$yc - 4.0}] [expr {$xc + $half + 3.22}] [expr {$yc + 4.0}] 0.6
    bias_paint li [expr {$xc + $half + 0.8}] [expr {$yc - 0.5}] [expr {$xc + $half + 3.22}] [expr {$yc + 0.5}]

    bias_paint m1 [expr {$xc - ($half + 0.27)}] [expr {$yc - 3.3}] [expr {$xc + $half + 2.32}] [expr {$yc - 2.66}]
    bias_paint m1 [expr {$xc - ($half + 0.27)}] [expr {$yc + 2.66}] [expr {$xc + $half + 2.32}] [expr {$yc + 3.3}]
    bias_paint m1 [expr {$xc + $half + 1.52}] [expr {$yc - 3.3}] [expr {$xc + $half + 2.32}] [expr {$yc + 3.3}]

    for {set i 0} {$i <= $fingers} {incr i} {
        set cx [expr {$xc - ($half) + 0.48 * $i}]
        if {$i % 2 == 1} {
            band_switch_strip_via $cx [expr {$yc - 2.2}] [expr {$yc - 0.7}]
        } else {
            band_switch_strip_via $cx [expr {$yc + 0.7}] [expr {$yc + 2.2}]
        }
    }
    bias_paint m2 [expr {$xc - ($half + 0.22)}] [expr {$yc - 2.3}] [expr {$xc + $half + 0.22}] [expr {$yc - 0.6}]
    bias_paint m2 [expr {$xc - ($half + 0.22)}] [expr {$yc + 0.6}] [expr {$xc + $half + 0.22}] [expr {$yc + 2.3}]
    bias_paint via2 [expr {$xc - ($half + 0.02)}] [expr {$yc - 2.15}] [expr {$xc + $half + 0.02}] [expr {$yc - 0.75}]
    bias_paint via2 [expr {$xc - ($half + 0.02)}] [expr {$yc + 0.75}] [expr {$xc + $half + 0.02}] [expr {$yc + 2.15}]

    # SA and SB collectors: each a band from MSW over the node of its hold resistor to the plate
    # of its capacitor at the column's edge, with a stub to the drain of its fast-charge switch
    set col_x1 [expr {$bx - 0.2}]
    set col_x2 [expr {$xc + $half + 0.42}]
    set stub_x [expr {$charge_x + 0.775}]
    bias_paint m3 $col_x1 28.9 $col_x2 [expr {$yc - 0.5}]
    bias_paint m3 [expr {$stub_x - 0.375}] 17.7 [expr {$stub_x + 0.375}] 28.9
    bias_paint m3 $col_x1 [expr {$yc + 0.5}] $col_x2 43.4
    bias_paint m3 [expr {$stub_x - 0.375}] 43.4 [expr {$stub_x + 0.375}] 45.2

    # SWG from the gate spine to its track
    bias_v1 [expr {$xc + $half + 1.92}] $yc
    bias_paint m2 [expr {$xc + $half + 1.72}] [expr {$yc - 0.2}] [expr {$swg_x + 0.15}] [expr {$yc + 0.2}]

    # HOLD RESISTORS
    # The middle strip is RHA (RHB); both ends of each dummy strip go to VSS.
    foreach {yr node_end vss_end} {19.0 top bottom 53.5 bottom top} {
        bias_place band_switch hold $hold_x $yr
        set node_y [expr {$node_end eq "top" ? $yr + 10.5 : $yr - 10.5}]
        set vss_y [expr {$vss_end eq "top" ? $yr + 10.5 : $yr - 10.5}]
        bias_v1 $hold_x $node_y
        bias_v2 $hold_x $node_y
        bias_paint m1 [expr {$tap_left + 0.5}] [expr {$vss_y - 0.8}] [expr {$tap_right + 0.1}] [expr {$vss_y + 0.8}]
        bias_paint m1 [expr {$tap_left + 0.5}] [expr {$node_y - 0.8}] [expr {$hold_x - 0.705}] [expr {$node_y + 0.8}]
        bias_paint m1 [expr {$hold_x + 0.705}] [expr {$node_y - 0.8}] [expr {$tap_right + 0.1}] [expr {$node_y + 0.8}]
    }

    # FAST-CHARGE SWITCHES
    # MFA on SA and MFB on SB, sources to the right tap strip, gates to the FC track.
    foreach y {18.0 45.0} {
        bias_place band_switch charge $charge_x $y
        bias_paint m1 [expr {$tap_right + 0.5}] [expr {$y - 0.55}] [expr {$charge_x - 0.2}] [expr {$y - 0.25}]
        set drain [bias_stub right [expr {$charge_x + 0.335}] [expr {$y - 0.155}]]
        bias_v2 $drain [expr {$y - 0.155}]
        set gate [bias_gate_up $charge_x [expr {$y + 1.235}]]
        bias_paint m2 [expr {$charge_x - 0.15}] [expr {$gate - 0.15}] [expr {$fc_x + 0.15}] [expr {$gate + 0.15}]
        band_switch_up $fc_x $gate
    }
    bias_paint m4 [expr {$fc_x - 0.6}] 0 [expr {$fc_x + 0.6}] 46.8

    # DRIVER
    # BAND -> BANDB -> SWG, upside down under the upper VSS strap: nfets below the strap and
    # pfets over the VDD strap. SWG goes down past the right end of the VDD strap.
    set n_y 64.85
    set p_y 59.0
    set vdd_y1 54.4
    set vdd_y2 56.0
    set driver_x1 [expr {$bx + 8.0}]
    set driver_x2 [expr {$bx + 24.5}]
    bias_paint nwell $driver_x1 53.9 $driver_x2 62.0
    bias_tap nsd nsc [expr {$driver_x1 + 1.0}] 54.9 [expr {$driver_x2 - 1.0}] 55.5
    bias_paint m1 [expr {$driver_x1 + 0.5}] $vdd_y1 [expr {$driver_x2 - 0.5}] $vdd_y2
    bias_paint m2 [expr {$driver_x1 + 0.5}] $vdd_y1 [expr {$driver_x2 - 0.5}] $vdd_y2
    bias_paint via1 [expr {$driver_x1 + 0.7}] [expr {$vdd_y1 + 0.2}] [expr {$driver_x2 - 0.7}] [expr {$vdd_y2 - 0.2}]

    set stages [list \
        [expr {$bx + 11.5}] n1 0.5 p1 1 \
        [expr {$bx + 16.5}] n2 1 p2 4]
    set stage 0
    foreach {x ncell nwidth pcell pwidth} $stages {
        incr stage
        bias_place band_switch $ncell $x $n_y v
        bias_place band_switch $pcell $x $p_y v
        set n_mid [expr {$n_y + 0.155}]
        set p_mid [expr {$p_y - 0.18}]
        bias_paint m1 [expr {$x - 0.335}] $n_mid [expr {$x - 0.105}] 66.6
        bias_paint m1 [expr {$x - 0.385}] [expr {$vdd_y2 - 0.1}] [expr {$x - 0.155}] $p_mid
        set n_pad [expr {$n_y - $nwidth / 2.0 - 0.005}]
        set p_pad [expr {$p_y + $pwidth / 2.0 + 0.025}]
        bias_paint m1 [expr {$x - 0.145}] $p_pad [expr {$x + 0.145}] $n_pad
        set out [bias_stub right [expr {$x + 0.335}] $n_mid]
        bias_stub right [expr {$x + 0.385}] $p_mid
        bias_paint m2 [expr {$out - 0.15}] [expr {$p_mid - 0.15}] [expr {$out + 0.15}] [expr {$n_mid + 0.15}]
        set output($stage) $out
        set gate_x($stage) $x
    }

    # BAND in from the right edge on metal3
    set band_y 63.2
    bias_v1 $gate_x(1) $band_y
    bias_v2 $gate_x(1) $band_y
    bias_paint m3 [expr {$gate_x(1) - 0.2}] [expr {$band_y - 0.4}] $width [expr {$band_y + 0.4}]

    # each output to the next gate, the last one down its track to the switch
    for {set from 1} {$from < $stage} {incr from} {
        set to [expr {$from + 1}]
        bias_v1 $gate_x($to) 62.4
        bias_paint m2 [expr {$output($from) - 0.15}] 62.25 [expr {$gate_x($to) + 0.13}] 62.55
    }
    bias_paint m2 [expr {$output($stage) - 0.15}] 61.45 [expr {$swg_x + 0.15}] 61.75
    bias_paint m2 [expr {$swg_x - 0.15}] [expr {$yc - 0.2}] [expr {$swg_x + 0.15}] 61.75

    # SUPPLY TRACKS
    # VDD and VSS enter at the bottom edge on metal4 and drop onto their straps.
    bias_paint m4 [expr {$vdd_x - 0.6}] 0 [expr {$vdd_x + 0.6}] $vdd_y2
    bias_v1 $vdd_x 55.2
    band_switch_up $vdd_x 55.2
    bias_paint m4 [expr {$vss_x - 1.0}] 0 [expr {$vss_x + 1.0}] 5.8
    bias_paint m3 [expr {$vss_x - 1.0}] 3.6 [expr {$vss_x + 1.0}] 5.9
    bias_paint via2 [expr {$vss_x - 0.8}] 3.8 [expr {$vss_x + 0.8}] 5.7
    bias_paint via3 [expr {$vss_x - 0.8}] 3.8 [expr {$vss_x + 0.8}] 5.6

    # PORTS
    band_switch_port VDD 1 m4 [expr {$vdd_x - 0.6}] 0 [expr {$vdd_x + 0.6}] 1.2
    band_switch_port VSS 2 m4 [expr {$vss_x - 1.0}] 0 [expr {$vss_x + 1.0}] 1.2
    port VSS use ground
    band_switch_port BAND 3 m3 [expr {$width - 3.0}] [expr {$band_y - 0.4}] $width [expr {$band_y + 0.4}]
    band_switch_port FC 4 m4 [expr {$fc_x - 0.6}] 0 [expr {$fc_x + 0.6}] 1.2
    band_switch_port NB 5 m3 $nb_x1 0 $nb_x2 1.5
    band_switch_port NG 6 m5 $ng_x1 0 $ng_x2 3.0

    foreach name {VDD VSS FC} x [list $vdd_x $vss_x $fc_x] {
        set band_switch_pin($name) $x
    }
    set band_switch_pin(BAND) $band_y
    set band_switch_pin(NG) $ng_y
    set band_switch_pin(height) $top

    select top cell
    select clear
}
