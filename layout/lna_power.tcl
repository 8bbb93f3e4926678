proc lna_power_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc lna_power_paint {layer x1 y1 x2 y2} {
    set x1 [lna_power_snap $x1]
    set y1 [lna_power_snap $y1]
    set x2 [lna_power_snap $x2]
    set y2 [lna_power_snap $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc lna_power_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Half width of the gate contact pad that the generator draws on a single finger.
proc lna_power_pad_half {length} {
    return [expr {max(0.145, $length / 2.0 - 0.02)}]
}

proc lna_power_half_width {length} {
    set diff [expr {$length / 2.0 + 0.29}]
    set stub [expr {[lna_power_pad_half $length] + 0.41}]
    return [expr {max($diff, $stub)}]
}

# One finger with its gate contact on the channel side only (top for nfet,
# bottom for pfet). The diffusion edge facing the channel lands on edge.
proc lna_power_fet {name type width length x edge} {
    set half [expr {$length / 2.0}]
    if {$type eq "n"} {
        set cellwidth [expr {2.0 * ($half + 0.29)}]
        set x0 [lna_power_snap [expr {$x - $cellwidth / 2.0}]]
        set y0 [lna_power_snap [expr {$edge - $width - 0.13}]]
        set device sky130::sky130_fd_pr__nfet_01v8
        set contacts {topc 1 botc 0}
    } else {
        set cellwidth [expr {2.0 * ($half + 0.47)}]
        set x0 [lna_power_snap [expr {$x - $cellwidth / 2.0}]]
        set y0 [lna_power_snap [expr {$edge - 0.5}]]
        set device sky130::sky130_fd_pr__pfet_01v8
        set contacts {topc 0 botc 1}
    }
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell $device $name w $width l $length nf 1 guard 0 {*}$contacts
    select cell $name
    set placed [lindex [box values] 0]
    if {abs($placed / 200.0 - $x0) > 0.003} {
        error "$name placed at [expr {$placed / 200.0}] um, not $x0 um"
    }
    select clear
}

proc draw_lna_power {} {
    set savedunits [units]
    set savedsnap [snap]
    units internal
    snap internal
    if {[cellname list exists lna_power] == 0} {
        cellname create lna_power
    }
    load lna_power
    edit

    # FLOORPLAN
    # VSS rail, nfet row, routing channel on met2, pfet row, VDD rail.
    # The height follows R1, which stands upright at the left edge.
    set height 23.2
    set rail 2.0
    set nedge 4.9
    set pedge 14.9
    set channel 5.5
    set pitch 0.5
    set gap 0.2
    set firstx 2.6

    # Columns of one pfet over one nfet, each side given as {gate left right}.
    # A pair shares its gate line and any side where both carry the same net.
    # The drivers are drawn as single fingers, each with its own gate contact.
    # MTRIG3 and MSENSE3 stand over an nfet whose source is VSS, and MTRIG6
    # and MSENSE6 under a pfet whose source is VDD, so their drains reach the
    # rail through the partner. MRESET fills a free slot under MENI, whose
    # gate it shares.
    set columns {
        {MIN_P {EN VDD EN_INVERTED} 2.5 0.25 MIN_N {EN VSS EN_INVERTED} 1 0.15}
        {MTRIG1 {EN_FILTERED VDD TRIGGER_UP} 1.8 0.25 MTRIG5 {EN_FILTERED VSS TRIGGER_DOWN} 0.6 0.15}
        {MTRIG2 {EN_FILTERED TRIGGER_UP EN_CLEAN} 1.8 0.25 MTRIG4 {EN_FILTERED TRIGGER_DOWN EN_CLEAN} 0.6 0.15}
        {MTRIG3 {EN_CLEAN TRIGGER_UP VSS} 0.42 0.25 MSPLIT_N {EN_CLEAN EN_CLEAN_B VSS} 0.42 0.15}
        {MSPLIT_P {EN_CLEAN EN_CLEAN_B VDD} 0.84 0.25 MTRIG6 {EN_CLEAN TRIGGER_DOWN VDD} 0.42 0.15}
        {MPRE1_P {EN_CLEAN VDD SLEEP} 4 0.25 MPRE1_N {EN_CLEAN VSS SLEEP} 1.5 0.15}
        {MPRE2_P {EN_CLEAN_B VDD AWAKE} 4 0.25 MPRE2_N {EN_CLEAN_B VSS AWAKE} 1.5 0.15}
        {MENI_P_1 {SLEEP VDD ENI} 6 0.25 MENI_N_1 {SLEEP VSS ENI} 2.5 0.15}
        {MENI_P_2 {SLEEP VDD ENI} 6 0.25 MENI_N_2 {SLEEP VSS ENI} 2.5 0.15}
        {MENI_P_3 {SLEEP VDD ENI} 6 0.25 MRESET {SLEEP VSS ITM} 2 0.15}
        {MENI_P_4 {SLEEP VDD ENI} 6 0.25 - {} 0 0}
        {MENIB_P_1 {AWAKE VDD ENIB} 6 0.25 MENIB_N_1 {AWAKE VSS ENIB} 2.5 0.15}
        {MENIB_P_2 {AWAKE VDD ENIB} 6 0.25 MENIB_N_2 {AWAKE VSS ENIB} 2.5 0.15}
        {MENIB_P_3 {AWAKE VDD ENIB} 6 0.25 - {} 0 0}
        {MENIB_P_4 {AWAKE VDD ENIB} 6 0.25 - {} 0 0}
        {MSENSE1 {ITM VDD SENSE_UP} 0.42 1 MSENSE5 {ITM VSS SENSE_DOWN} 2 0.15}
        {MSENSE2 {ITM SENSE_UP TIMING_LOW} 0.42 1 MSENSE4 {ITM SENSE_DOWN TIMING_LOW} 2 0.15}
        {MSENSE3 {TIMING_LOW SENSE_UP VSS} 0.42 0.25 MNAND4 {TIMING_LOW NAND_MIDDLE VSS} 1 0.15}
        {MNAND2 {TIMING_LOW FCB_FIRST VDD} 1 0.25 MSENSE6 {TIMING_LOW SENSE_DOWN VDD} 0.42 2}
        {MNAND1 {AWAKE VDD FCB_FIRST} 1 0.25 MNAND3 {AWAKE NAND_MIDDLE FCB_FIRST} 1 0.15}
        {MSET {AWAKE VDD TIMING_LOW} 1 0.25 - {} 0 0}
        {MFCSPLIT_P {FCB_FIRST VDD FC_FIRST} 0.84 0.25 MFCSPLIT_N {FCB_FIRST VSS FC_FIRST} 0.42 0.15}
        {MFCPRE1_P {FCB_FIRST VDD FC_SECOND} 2 0.25 MFCPRE1_N {FCB_FIRST VSS FC_SECOND} 0.6 0.15}
        {MFCPRE2_P {FC_FIRST VDD FCB_SECOND} 2 0.25 MFCPRE2_N {FC_FIRST VSS FCB_SECOND} 0.6 0.15}
        {MFCB_P_1 {FC_SECOND VDD FCB} 4.5 0.25 MFCB_N {FC_SECOND VSS FCB} 2 0.15}
        {MFCB_P_2 {FC_SECOND VDD FCB} 4.5 0.25 - {} 0 0}
        {MFC_P_1 {FCB_SECOND VDD FC} 4.5 0.25 MFC_N {FCB_SECOND VSS FC} 2 0.15}
        {MFC_P_2 {FCB_SECOND VDD FC} 4.5 0.25 - {} 0 0}
    }

    # Channel rows, counted up from the nfet row. Where a pfet and an nfet of
    # one column reach different nets on one side, the pfet's net sits higher.
    # The four outputs are five rows apart so that their pads fit on the edge.
    set rows {
        FC 0 FCB 5 ITM 6 TRIGGER_DOWN 7 NAND_MIDDLE 7 EN_INVERTED 8
        SENSE_DOWN 8 SLEEP 9 FC_FIRST 9 ENIB 10 EN_CLEAN_B 11 FCB_FIRST 11
        EN 12 TIMING_LOW 12 EN_CLEAN 13 SENSE_UP 13 TRIGGER_UP 14
        FC_SECOND 14 ENI 15 EN_FILTERED 16 FCB_SECOND 16 AWAKE 17
    }
    foreach {net row} $rows {
        set track($net) [expr {$channel + $row * $pitch}]
        set vias($net) {}
    }

    # DEVICES
    set x $firstx
    set previous 0
    set centers {}
    foreach column $columns {
        lassign $column pname pnets pwidth plength nname nnets nwidth nlength
        set half [lna_power_half_width $plength]
        if {$nname ne "-"} {
            set half [expr {max($half, [lna_power_half_width $nlength])}]
        }
        if {$previous > 0} {
            set x [lna_power_snap [expr {$x + $previous + $half + $gap}]]
        }
        set previous $half
        lappend centers $x
        lna_power_fet $pname p $pwidth $plength $x $pedge
        if {$nname ne "-"} {
            lna_power_fet $nname n $nwidth $nlength $x $nedge
        }
    }
    set width [lna_power_snap [expr {$x + $previous + 0.6}]]

    # DEVICE WIRING
    # Gate lines run down the column center. Source and drain strips leave
    # beside the gate pad on the channel side, or run straight to their rail.
    set ptop [expr {$height - $rail + 0.1}]
    set nbottom [expr {$rail - 0.1}]
    foreach column $columns xc $centers {
        lassign $column pname pnets pwidth plength nname nnets nwidth nlength
        foreach side {gate left right} index {0 1 2} {
            set pnet [lindex $pnets $index]
            set nnet [expr {$nname eq "-" ? "" : [lindex $nnets $index]}]

            if {$side eq "gate"} {
                set px1 [expr {$xc - 0.13}]
                set px2 [expr {$xc + 0.13}]
                set nx1 $px1
                set nx2 $px2
                set pstart [expr {$pedge - 0.3}]
                set nstart [expr {$nedge + 0.25}]
            } else {
                set sign [expr {$side eq "left" ? -1 : 1}]
                set pinner [expr {$xc + $sign * ([lna_power_pad_half $plength] + 0.15)}]
                set pouter [expr {$xc + $sign * ([lna_power_pad_half $plength] + 0.41)}]
                set px1 [expr {min($pinner, $pouter)}]
                set px2 [expr {max($pinner, $pouter)}]
                set pstrip [expr {$xc + $sign * ($plength / 2.0 + 0.145)}]
                set pstart [expr {$pedge + 0.3}]
                if {$nname ne "-"} {
                    set ninner [expr {$xc + $sign * ([lna_power_pad_half $nlength] + 0.15)}]
                    set nouter [expr {$xc + $sign * ([lna_power_pad_half $nlength] + 0.41)}]
                    set nx1 [expr {min($ninner, $nouter)}]
                    set nx2 [expr {max($ninner, $nouter)}]
                    set nstrip [expr {$xc + $sign * ($nlength / 2.0 + 0.145)}]
                    set nstart [expr {$nedge - 0.3}]
                }
            }

            # rail straps
            if {$pnet eq "VDD"} {
                lna_power_paint metal1 [expr {$pstrip - 0.115}] [expr {$pedge + $pwidth - 0.1}] \
                    [expr {$pstrip + 0.115}] $ptop
            }
            if {$nnet eq "VSS"} {
                lna_power_paint metal1 [expr {$nstrip - 0.115}] $nbottom \
                    [expr {$nstrip + 0.115}] [expr {$nedge - $nwidth + 0.1}]
            }

            if {$pnet eq $nnet} {
                # one line from the pfet to the nfet, with a jog where their
                # exits are not aligned
                if {[info exists track($pnet)]} {
                    set joint $track($pnet)
                    lappend vias($pnet) [expr {($px1 + $px2) / 2.0}]
                } else {
                    set joint [expr {$channel + 4.0 * $pitch}]
                }
                lna_power_paint metal1 $px1 [expr {$joint - 0.16}] $px2 $pstart
                lna_power_paint metal1 $nx1 $nstart $nx2 [expr {$joint + 0.16}]
                lna_power_paint metal1 [expr {min($px1, $nx1)}] [expr {$joint - 0.16}] \
                    [expr {max($px2, $nx2)}] [expr {$joint + 0.16}]
                continue
            }
            if {$pnet ni {VDD VSS ""}} {
                lna_power_paint metal1 $px1 [expr {$track($pnet) - 0.16}] $px2 $pstart
                lappend vias($pnet) [expr {($px1 + $px2) / 2.0}]
            }
            if {$nnet ni {VDD VSS ""}} {
                lna_power_paint metal1 $nx1 $nstart $nx2 [expr {$track($nnet) + 0.16}]
                lappend vias($nnet) [expr {($nx1 + $nx2) / 2.0}]
            }
        }
    }

    # R1
    # Upright at the left edge, clear of the n-well so its body stays on VSS.
    set rx 1.0
    set ry 2.2
    box values [lna_power_snap [expr {$rx - 0.175}]]um ${ry}um \
        [lna_power_snap [expr {$rx - 0.175}]]um ${ry}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 R1 l 14.5 guard 0
    select clear
    lna_power_paint metal1 [expr {$rx - 0.13}] [expr {$ry + 1.0}] \
        [expr {$rx + 0.13}] [expr {$track(EN_INVERTED) + 0.16}]
    lna_power_paint metal1 [expr {$rx - 0.13}] [expr {$track(EN_FILTERED) - 0.16}] \
        [expr {$rx + 0.13}] [expr {$ry + 17.6}]
    lappend vias(EN_INVERTED) $rx
    lappend vias(EN_FILTERED) $rx

    # TRACKS
    set edges {EN left EN_FILTERED landing ENI right ENIB right FC right FCB right}
    foreach {net row} $rows {
        set xs [lsort -real $vias($net)]
        set x1 [expr {[lindex $xs 0] - 0.2}]
        set x2 [expr {[lindex $xs end] + 0.2}]
        if {[dict exists $edges $net]} {
            switch [dict get $edges $net] {
                left {set x1 0.2}
                landing {set x1 0.3}
                right {set x2 [expr {$width - 0.5}]}
            }
        }
        set y $track($net)
        lna_power_paint metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
        foreach xv $xs {
            lna_power_paint via1 [expr {$xv - 0.13}] [expr {$y - 0.13}] \
                [expr {$xv + 0.13}] [expr {$y + 0.13}]
        }
    }

    # RAILS AND TAPS
    set top [expr {$height - $rail}]
    foreach {y1 y2} [list 0 $rail $top $height] {
        lna_power_paint metal1 0 $y1 $width $y2
        lna_power_paint metal2 0 $y1 $width $y2
    }

    # The VSS rail keeps its upper half free of via1 for the via2 of the MIM
    # bottom plates, because Magic cuts a port label short over stacked vias.
    lna_power_paint via1 0.2 0.3 [expr {$width - 0.2}] 0.9
    lna_power_paint via1 0.2 [expr {$top + 0.3}] [expr {$width - 0.2}] [expr {$height - 0.3}]
    lna_power_paint psubdiff 0.3 0.5 [expr {$width - 0.3}] 1.5
    lna_power_paint psc 0.5 0.75 [expr {$width - 0.5}] 1.25
    lna_power_paint viali 0.5 0.75 [expr {$width - 0.5}] 1.25

    set wellx [expr {$firstx - 0.6}]
    lna_power_paint nwell $wellx [expr {$pedge - 0.6}] [expr {$width - 0.3}] [expr {$height - 0.2}]
    lna_power_paint nsubdiff [expr {$wellx + 0.3}] [expr {$height - 1.5}] \
        [expr {$width - 0.6}] [expr {$height - 0.5}]
    lna_power_paint nsc [expr {$wellx + 0.5}] [expr {$height - 1.25}] \
        [expr {$width - 0.8}] [expr {$height - 0.75}]
    lna_power_paint viali [expr {$wellx + 0.5}] [expr {$height - 1.25}] \
        [expr {$width - 0.8}] [expr {$height - 0.75}]

    # C1 AND C2
    # Both sit over the transistors, bottom plates down to the VSS rail and
    # top plates brought out on met4 to a met3 landing beside the plate.
    set c1x 3.3
    set landing [expr {$c1x + 11.0 + 1.86 + 0.45}]
    set c2x [expr {$landing + 2.3}]
    set platey 1.8
    foreach {name size x} [list C1 11 $c1x C2 18.3 $c2x] {
        box values ${x}um ${platey}um ${x}um ${platey}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
        select clear
        set plate [expr {$size + 1.86}]
        lna_power_paint metal3 $x 0.8 [expr {$x + $plate}] $platey
        lna_power_paint via2 [expr {$x + 0.3}] 1.1 [expr {$x + $plate - 0.3}] 1.7
    }

    set y $track(EN_FILTERED)
    lna_power_paint metal3 0.3 [expr {$y - 0.4}] 1.7 [expr {$y + 0.4}]
    lna_power_paint via2 0.4 [expr {$y - 0.2}] 0.8 [expr {$y + 0.2}]
    lna_power_paint via3 1.2 [expr {$y - 0.2}] 1.6 [expr {$y + 0.2}]
    lna_power_paint metal4 1.1 [expr {$platey + 10.0}] [expr {$c1x + 1.4}] [expr {$y + 0.4}]

    set y $track(ITM)
    lna_power_paint metal3 $landing [expr {$y - 0.4}] [expr {$landing + 0.8}] $height
    lna_power_paint via2 [expr {$landing + 0.2}] [expr {$y - 0.2}] \
        [expr {$landing + 0.6}] [expr {$y + 0.2}]
    lna_power_paint via3 [expr {$landing + 0.2}] [expr {$y + 0.8}] \
        [expr {$landing + 0.6}] [expr {$y + 1.2}]
    lna_power_paint metal4 $landing [expr {$y + 0.6}] [expr {$c2x + 1.0}] [expr {$y + 1.4}]

    # PORTS
    lna_power_port VSS metal2 0 0 $width $rail
    lna_power_port VDD metal2 0 $top $width $height

    set y $track(EN)
    lna_power_paint metal3 0 [expr {$y - 1.0}] 2.0 [expr {$y + 1.0}]
    lna_power_paint via2 0.3 [expr {$y - 0.2}] 0.7 [expr {$y + 0.2}]
    lna_power_port EN metal3 0 [expr {$y - 1.0}] 2.0 [expr {$y + 1.0}]

    lna_power_paint metal3 [expr {$landing - 0.6}] $top [expr {$landing + 1.4}] $height
    lna_power_port ITM metal3 [expr {$landing - 0.6}] $top [expr {$landing + 1.4}] $height

    foreach net {ENI ENIB FCB FC} {
        set y $track($net)
        set x1 [expr {$width - 2.0}]
        lna_power_paint metal3 $x1 [expr {$y - 1.0}] $width [expr {$y + 1.0}]
        lna_power_paint via2 [expr {$x1 + 0.8}] [expr {$y - 0.2}] \
            [expr {$x1 + 1.2}] [expr {$y + 0.2}]
        lna_power_port $net metal3 $x1 [expr {$y - 1.0}] $width [expr {$y + 1.0}]
    }

    select top cell
    units {*}$savedunits
    snap $savedsnap
}
