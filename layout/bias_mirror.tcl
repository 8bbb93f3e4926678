source [file join [file dirname [file normalize [info script]]] bias_draw.tcl]

proc bias_mirror_via3 {x1 y1 x2 y2} {
    bias_paint via3 $x1 $y1 $x2 $y2
    bias_paint m4 [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]
    bias_paint m3 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

# Stacked via1 and via2
proc bias_mirror_stack {x y} {
    bias_v1 $x $y
    bias_v2 $x $y
}

proc draw_bias_mirror {} {
    load bias_mirror
    select top cell
    edit
    select clear

    set width 91.0
    set height 48.0

    # DEVICE CELLS
    bias_device bias_mirror mr sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 12 guard 0 ;# M1 fingers, two dummies
    bias_device bias_mirror nswitch sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 1 botc 0 guard 0 ;# one gate contact
    bias_device bias_mirror pswitch sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 1 botc 0 guard 0
    bias_device bias_mirror mc1 sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 botc 0 guard 0
    bias_device bias_mirror ms1 sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 botc 0 guard 0
    bias_device bias_mirror ms2 sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 botc 0 guard 0
    bias_device bias_mirror rx sky130_fd_pr__res_high_po_0p69 l 5.2 nx 3 guard 0 ;# outer strips are dummies
    bias_device bias_mirror rfeed sky130_fd_pr__res_high_po_0p69 l 10.6 nx 3 guard 0
    bias_device bias_mirror rc sky130_fd_pr__res_high_po_0p69 l 15 nx 3 guard 0
    bias_device bias_mirror rv sky130_fd_pr__res_high_po_0p35 l 23 nx 3 guard 0
    bias_device bias_mirror cb sky130_fd_pr__cap_mim_m3_1 w 22 l 22
    # CV exceeds the generator's 30 um default limit, which no kit rule asks for.
    bias_device bias_mirror cv sky130_fd_pr__cap_mim_m3_1 w 32 l 32 wmax 32 lmax 32

    # RAILS
    bias_strap VSS 0 0 $width 3.0
    bias_strap VDD 0 [expr {$height - 3.0}] $width $height
    bias_tap psd psc 0.6 1.2 [expr {$width - 0.6}] 1.8

    # FILTER CAPACITORS
    # Bottom plates join the VSS strap on met3. Top plates leave on met4 and
    # drop to met3 at least 1.4 um from the bottom plates (capm.2b_a).
    bias_place bias_mirror cv 39.5 20.9
    bias_paint m3 23.0 2.9 56.0 4.8
    bias_paint m4 19.9 19.5 23.5 21.5
    bias_mirror_via3 20.2 19.8 20.84 21.2
    bias_paint m3 18.95 19.6 21.0 21.4

    bias_place bias_mirror cb 71.0 15.9
    bias_paint m3 60.0 2.9 82.0 4.8
    bias_paint m4 69.5 26.0 71.5 29.9
    bias_mirror_via3 69.8 28.9 71.2 29.7
    bias_paint m3 69.5 28.6 71.5 30.0
    bias_vwire m3 70.5 28.6 35.9 0.6
    bias_v2 70.5 35.7

    # LONG TRACKS ABOVE THE CAPACITORS
    set track(IREP) 43.9
    set track(FC) 43.2
    set track(FCB) 42.5
    set track(ENIB) 41.8
    bias_hwire m2 2.35 85.35 $track(IREP) 0.3
    bias_hwire m2 3.25 74.25 $track(FC) 0.3
    bias_hwire m2 4.15 78.95 $track(FCB) 0.3
    bias_hwire m2 5.05 81.25 $track(ENIB) 0.3

    # INPUTS ON THE LEFT EDGE
    # Lower ports take risers further right, so that no two cross.
    foreach {name port_y riser_x} {IREP 39.0 2.6 FC 35.0 3.5 FCB 30.5 4.4 ENIB 27.0 5.3} {
        bias_port $name m3 0 [expr {$port_y - 1.0}] 2.0 [expr {$port_y + 1.0}]
        bias_paint m3 1.9 [expr {$port_y - 1.0}] [expr {$riser_x + 0.25}] [expr {$port_y + 1.0}]
        bias_vwire m3 $riser_x $port_y $track($name) 0.5
        bias_v2 $riser_x $track($name)
    }
    # ENI has no use inside.
    bias_port ENI m3 0 14.0 2.0 16.0
    bias_port IVC m3 0 5.0 2.0 7.0

    # VCAS GENERATOR
    bias_place bias_mirror rv 4.5 18.5
    bias_place bias_mirror rc 9.0 14.5
    bias_tap psd psc 11.3 3.0 11.9 33.0
    # dummy strips to VSS
    bias_paint m1 2.6 3.0 3.1 32.05
    bias_paint m1 2.6 4.95 3.795 7.055
    bias_paint m1 2.6 29.945 3.795 32.05
    bias_paint m1 6.3 3.0 6.8 32.05
    bias_paint m1 5.205 4.95 8.125 7.055
    bias_paint m1 5.205 29.945 6.8 32.05
    bias_paint m1 6.3 21.945 8.125 24.05
    bias_paint m1 9.875 4.95 11.9 7.055
    bias_paint m1 9.875 21.945 11.9 24.05
    # RC lower end
    bias_paint m1 8.705 3.0 9.295 5.0

    # IVC line
    set ivc_line 12.6
    bias_hwire m2 0.8 [expr {$ivc_line + 0.25}] 6.0 0.4
    bias_v2 1.0 6.0
    bias_paint m1 4.32 5.87 4.68 6.13
    bias_v1 4.5 6.0
    bias_v2 $ivc_line 6.0
    bias_vwire m3 $ivc_line 5.8 36.0 0.5

    # VCAS line
    set vcas_line 19.2
    bias_vwire m3 $vcas_line 9.8 38.4 0.5
    bias_paint m1 4.32 31.47 4.68 31.73
    bias_v1 4.5 31.6
    bias_hwire m2 4.37 [expr {$vcas_line + 0.25}] 31.6 0.3
    bias_v2 $vcas_line 31.6

    # MC1 diode over RC
    bias_place bias_mirror mc1 13.5 21.0
    bias_stub left 13.165 20.845
    bias_hwire m2 8.85 12.9 20.845 0.3
    bias_vwire m2 9.0 20.7 22.65 0.3
    bias_v1 9.0 22.5
    bias_paint m1 13.605 22.6 14.1 23.6
    bias_paint m1 13.355 23.1 14.1 23.6
    bias_v1 13.85 23.4
    bias_hwire m2 [expr {$ivc_line - 0.2}] 14.03 23.4 0.3
    bias_v2 $ivc_line 23.4

    # MS2 sleep pull-down
    bias_place bias_mirror ms2 13.5 16.0
    bias_paint m1 11.8 15.715 13.175 15.975
    set drain [bias_stub right 13.835 15.845]
    bias_hwire m2 [expr {$drain - 0.13}] [expr {$vcas_line + 0.25}] 15.845 0.3
    bias_v2 $vcas_line 15.845
    set gate [bias_gate_up 13.5 16.735]
    bias_v2 13.5 $gate
    bias_vwire m3 13.5 $gate $track(ENIB) 0.5
    bias_v2 13.5 $track(ENIB)

    # MF2 and MF3, two W 5 units each
    foreach {cell y pad_top bus} {nswitch 28.0 30.735 FC pswitch 37.0 39.755 FCB} {
        foreach x {14.0 15.6} {
            bias_place bias_mirror $cell $x $y
            bias_stub left [expr {$x - 0.335}] [expr {$y - 1.2}]
            bias_stub right [expr {$x + 0.335}] [expr {$y + 1.2}]
        }
        bias_hwire m2 [expr {$ivc_line - 0.2}] 15.0 [expr {$y - 1.2}] 0.3
        bias_v2 $ivc_line [expr {$y - 1.2}]
        bias_hwire m2 14.6 [expr {$vcas_line + 0.25}] [expr {$y + 1.2}] 0.3
        bias_v2 $vcas_line [expr {$y + 1.2}]
    }
    bias_paint m1 13.855 30.505 16.7 30.9
    bias_mirror_stack 16.5 30.7
    bias_vwire m3 16.5 30.7 $track(FC) 0.5
    bias_v2 16.5 $track(FC)
    bias_paint m1 13.855 39.525 15.745 39.95
    bias_mirror_stack 14.8 39.75
    bias_vwire m3 14.8 39.75 $track(FCB) 0.5
    bias_v2 14.8 $track(FCB)

    # MF3 well
    bias_paint nwell 12.9 33.2 17.0 46.9
    bias_tap nsd nsc 13.2 45.6 16.7 46.2

    # VCAS port
    bias_hwire m2 [expr {$vcas_line - 0.25}] 90.3 10.0 0.4
    bias_v2 $vcas_line 10.0
    bias_v2 90.0 10.0
    bias_port VCAS m3 89.0 9.0 91.0 11.0

    # GATE FEED AND FAST CHARGE
    # RX and RFEED lie across, to fit above CB.
    bias_tap psd psc 57.7 3.0 58.3 38.2
    bias_place bias_mirror rfeed 67.0 31.5 90
    bias_place bias_mirror rx 64.5 36.6 90
    foreach y {30.035 32.375} {
        bias_paint m1 58.2 $y 74.35 [expr {$y + 0.59}]
    }
    foreach y {35.135 37.475} {
        bias_paint m1 58.2 $y 69.15 [expr {$y + 0.59}]
    }

    # VB bus
    bias_v1 60.7 31.5
    bias_v1 60.9 36.6
    bias_vwire m2 60.8 31.3 36.8 0.5
    bias_hwire m2 60.55 87.75 35.7 0.3

    # IREP from RX
    bias_mirror_stack 68.1 36.6
    bias_vwire m3 68.1 36.6 $track(IREP) 0.5
    bias_v2 68.1 $track(IREP)

    # MF1 is four W 5 units and MF4 two, so that their charge stays in ratio.
    set y 36.9
    foreach x {71.5 73.1 74.7 76.3 77.9 79.5} {
        bias_place bias_mirror nswitch $x $y
    }
    foreach x {71.5 73.1 74.7 76.3} {
        bias_stub left [expr {$x - 0.335}] [expr {$y - 1.2}]
        bias_stub right [expr {$x + 0.335}] [expr {$y + 1.2}]
    }
    foreach x {77.9 79.5} {
        bias_stub left [expr {$x - 0.335}] [expr {$y + 1.2}]
        bias_stub right [expr {$x + 0.335}] [expr {$y + 1.2}]
    }
    bias_hwire m2 71.5 80.3 [expr {$y + 1.2}] 0.3
    bias_paint m1 71.355 39.405 76.445 39.8
    bias_mirror_stack 74.0 39.6
    bias_vwire m3 74.0 39.6 $track(FC) 0.5
    bias_v2 74.0 $track(FC)
    bias_paint m1 77.755 39.405 79.645 39.8
    bias_mirror_stack 78.7 39.6
    bias_vwire m3 78.7 39.6 $track(FCB) 0.5
    bias_v2 78.7 $track(FCB)

    # NA bus and port
    bias_mirror_stack 73.3 31.5
    bias_vwire m3 73.3 31.5 38.1 0.5
    bias_v2 73.3 38.1
    bias_hwire m2 73.1 90.3 31.5 0.4
    bias_v2 90.0 31.5
    bias_port NA m3 89.0 30.5 91.0 32.5

    # MS1 sleep pull-down
    bias_place bias_mirror ms1 81.0 35.855
    bias_stub left 80.665 35.7
    bias_paint m1 81.3 35.57 82.1 35.83
    set gate [bias_gate_up 81.0 37.09]
    bias_v2 81.0 $gate
    bias_vwire m3 81.0 $gate $track(ENIB) 0.5
    bias_v2 81.0 $track(ENIB)

    # REPLICA AT THE RIGHT EDGE
    # MR1 takes the five fingers nearest M1 in the next cell, MR2 the five
    # beside them. LVS drops a dummy only when drain, gate and source are one
    # net, so the dummy at the MR2 end has its gate on VB, not VSS.
    set x0 86.3
    set y0 39.5
    bias_ring psd psc 82.3 35.3 90.3 43.7 0.6
    bias_paint m1 82.0 3.0 82.6 35.3
    bias_place bias_mirror mr $x0 $y0
    # gate segments and dummy ties
    bias_paint m1 [expr {$x0 - 2.305}] [expr {$y0 + 2.66}] [expr {$x0 - 0.095}] [expr {$y0 + 3.1}]
    bias_paint m1 [expr {$x0 + 0.575}] [expr {$y0 + 2.66}] [expr {$x0 + 1.825}] [expr {$y0 + 3.1}]
    bias_paint m1 [expr {$x0 - 1.825}] [expr {$y0 - 3.1}] [expr {$x0 - 0.575}] [expr {$y0 - 2.66}]
    bias_paint m1 [expr {$x0 + 0.095}] [expr {$y0 - 3.1}] [expr {$x0 + 2.305}] [expr {$y0 - 2.66}]
    bias_paint m1 [expr {$x0 + 2.285}] [expr {$y0 + 2.4}] [expr {$x0 + 2.995}] [expr {$y0 + 2.89}]
    bias_paint m1 [expr {$x0 - 2.995}] [expr {$y0 - 2.89}] [expr {$x0 - 2.285}] [expr {$y0 - 2.4}]
    # VB, RDRAIN and VSS bars
    foreach strip {1 3 5} {
        bias_v1 [expr {$x0 - 2.88 + 0.48 * $strip}] [expr {$y0 + 1.5}]
    }
    foreach strip {2 4 6 8 10} {
        bias_v1 [expr {$x0 - 2.88 + 0.48 * $strip}] $y0
    }
    foreach strip {7 9 11} {
        bias_v1 [expr {$x0 - 2.88 + 0.48 * $strip}] [expr {$y0 - 1.5}]
    }
    bias_hwire m2 [expr {$x0 - 3.1}] [expr {$x0 + 1.5}] [expr {$y0 + 1.5}] 0.5
    bias_hwire m2 [expr {$x0 - 2.2}] [expr {$x0 + 2.0}] $y0 0.5
    bias_hwire m2 [expr {$x0 + 0.2}] 90.45 [expr {$y0 - 1.5}] 0.5
    bias_v1 90.3 [expr {$y0 - 1.5}]
    # IREP and VB lines
    foreach x [list [expr {$x0 - 1.2}] [expr {$x0 + 1.2}]] {
        bias_mirror_stack $x [expr {$y0 + 2.88}]
        bias_mirror_stack $x [expr {$y0 - 2.88}]
    }
    bias_vwire m3 [expr {$x0 - 1.2}] [expr {$y0 - 2.88}] $track(IREP) 0.5
    bias_v2 [expr {$x0 - 1.2}] $track(IREP)
    bias_vwire m3 [expr {$x0 + 1.2}] 35.5 [expr {$y0 + 2.88}] 0.5
    bias_v2 [expr {$x0 + 1.2}] [expr {$y0 + 1.5}]
    bias_v2 [expr {$x0 + 1.2}] 35.7

    select top cell
    select clear
}
