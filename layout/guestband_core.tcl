# Draws the core: every leaf a subcell of guestband_core, wired by hand on met3 to met5.
# Writes guestband_core.gds in the working folder.
set here [file dirname [file normalize [info script]]]
set core_leaves {lna_power bias_gm bias_mirror lna_cascode lna_load match_caps band_switch}
foreach leaf $core_leaves {
    source [file join $here $leaf.tcl]
}
foreach leaf $core_leaves {
    draw_$leaf
    select clear
}

proc core_paint {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# met3 vertical track or met4 horizontal run, centred on the given line
proc core_vwire {layer x y1 y2 {width 1.2}} {
    set half [expr {$width / 2.0}]
    core_paint $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc core_hwire {layer y x1 x2 {width 1.2}} {
    set half [expr {$width / 2.0}]
    core_paint $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# via3 patch joining met3 and met4 at a point
proc core_via3 {x y {size 1.2}} {
    set half [expr {$size / 2.0}]
    core_paint metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    core_paint metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    core_paint via3 [expr {$x - $half + 0.1}] [expr {$y - $half + 0.1}] \
        [expr {$x + $half - 0.1}] [expr {$y + $half - 0.1}]
}

# stack from met2, met3 or met4 up to met5 over a rectangle of a strap
proc core_stack {x1 y1 x2 y2 {from metal2}} {
    if {$from eq "metal2"} {
        core_paint metal3 $x1 $y1 $x2 $y2
        core_paint via2 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
    if {$from ne "metal4"} {
        core_paint metal4 $x1 $y1 $x2 $y2
        core_paint via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
    core_paint metal5 $x1 $y1 $x2 $y2
    core_paint via4 [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
}

proc core_label {name layer x1 y1 x2 y2 {index ""}} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

proc core_place {cell instance x y {orientation ""}} {
    select clear
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    identify $instance
    select clear
}

load guestband_core
select top cell
edit
select area
delete

# FLOORPLAN
# One row on a shared VSS strap at y = 0, from the enable logic to the load, with routing gaps
# between the cells. match_caps sits above, upside down, so its NA and NG pads face the row.
# band_switch spans the width above match_caps, its NB and NG terminals on the pads below.
# M1 at the left edge of lna_cascode faces the replica MR1/MR2 at the right edge of bias_mirror
# across the 12 um gap, with the same 5 um fingers and orientation.
set power_x 0.0
set gm_x 56.135
set mirror_x 120.135
set cascode_x 223.135
set load_x 252.035
set caps_x 107.92
set caps_top 96.8
set core_right 291.075

core_place lna_power xpower $power_x 0
core_place bias_gm xbias $gm_x 0
core_place bias_mirror xmirror $mirror_x 0
core_place lna_cascode xcascode $cascode_x 0
core_place lna_load xload $load_x 0
core_place match_caps xcaps $caps_x $caps_top v
core_place band_switch xswitch 0 $caps_top

# VSS
# The leaf straps at y = 0 to 2 (and 3) are joined across the gaps.
foreach {x1 x2} [list 42.135 $gm_x 110.135 $mirror_x 211.135 $cascode_x] {
    core_paint metal1 [expr {$x1 - 0.5}] 0 [expr {$x2 + 0.5}] 2.0
    core_paint metal2 [expr {$x1 - 0.5}] 0 [expr {$x2 + 0.5}] 2.0
}

# ENABLE LOGIC TO BIAS
# Tracks in the first gap: FC 45, FCB 48, ENI 51, ENIB 54. Vertical runs are met3,
# horizontal runs met4, so a crossing never touches.
set pad_x 41.135
set gm_pad [expr {$gm_x + 1.0}]
set mirror_pad [expr {$mirror_x + 1.0}]
foreach {net track pad_y up_y} {FC 45 5.5 35 FCB 48 8 30.5 ENI 51 13 27 ENIB 54 10.5 22} {
    core_via3 $pad_x $pad_y
    core_hwire metal4 $pad_y $pad_x $track
    core_via3 $track $pad_y
}
# FC and FCB straight over bias_gm, which has no met4, to their bias_mirror pads
core_vwire metal3 45 5.5 35
core_hwire metal4 35 45 $mirror_pad
core_via3 45 35
core_via3 $mirror_pad 35
core_label FC metal3 44.4 20 45.6 21

# FC on to band_switch, above the row on metal2. On metal4 beside the bottom edge of
# match_caps it ran along the NA strap and coupled 6 fF into NA, enough to kick the gate bias
# by 3 mV when FC falls.
set fc_y 60.0
set switch_fc_x $band_switch_pin(FC)
core_vwire metal3 45 35 $fc_y
core_paint via2 44.6 [expr {$fc_y - 0.4}] 45.4 [expr {$fc_y + 0.4}]
core_hwire metal2 $fc_y 45 $switch_fc_x
core_paint metal3 [expr {$switch_fc_x - 0.6}] [expr {$fc_y - 0.6}] [expr {$switch_fc_x + 0.6}] [expr {$fc_y + 0.6}]
core_paint via2 [expr {$switch_fc_x - 0.4}] [expr {$fc_y - 0.4}] [expr {$switch_fc_x + 0.4}] [expr {$fc_y + 0.4}]
core_via3 $switch_fc_x $fc_y
core_vwire metal4 $switch_fc_x $fc_y [expr {$caps_top + 0.6}]

core_vwire metal3 48 8 30.5
core_hwire metal4 30.5 48 $mirror_pad
core_via3 48 30.5
core_via3 $mirror_pad 30.5
core_label FCB metal3 47.4 20 48.6 21

# ENI to bias_gm at 27 and to bias_mirror at 15
core_vwire metal3 51 13 27
core_hwire metal4 27 51 $gm_pad
core_via3 51 27
core_via3 $gm_pad 27
core_hwire metal4 15 51 $mirror_pad
core_via3 51 15
core_via3 $mirror_pad 15
core_label ENI metal3 50.4 20 51.6 21

# ENIB to bias_gm at 7.2, and over bias_gm at 22 to a jog up to 27 in the second gap
core_vwire metal3 54 7.185 22
core_hwire metal4 7.185 54 $gm_pad
core_via3 54 7.185
core_via3 $gm_pad 7.185
core_hwire metal4 22 54 112.5
core_via3 54 22
core_vwire metal3 112.5 22 27
core_via3 112.5 22
core_hwire metal4 27 112.5 $mirror_pad
core_via3 112.5 27
core_via3 $mirror_pad 27
core_label ENIB metal3 53.4 15 54.6 16

# ITM from the top of lna_power over to bias_gm
core_vwire metal3 17.01 23.2 44.3 2.0
core_via3 17.01 44.3
core_hwire metal4 44.3 17.01 $gm_pad
core_via3 $gm_pad 44.3
core_label ITM metal3 16.01 30 18.01 31

# BIAS_GM TO BIAS_MIRROR
# Tracks in the second gap: ENIB jog 112.5, IVC 115, IREP 117.5.
set gm_right_pad [expr {$gm_x + 53.0}]
foreach {net track from_y to_y} {IVC 115 51 6 IREP 117.5 53.75 39} {
    core_via3 $gm_right_pad $from_y
    core_hwire metal4 $from_y $gm_right_pad $track
    core_via3 $track $from_y
    core_vwire metal3 $track $from_y $to_y
    core_via3 $track $to_y
    core_hwire metal4 $to_y $track $mirror_pad
    core_via3 $mirror_pad $to_y
}
core_label IVC metal3 114.4 20 115.6 21
core_label IREP metal3 116.9 45 118.1 46

# BIAS_MIRROR TO CASCODE AND MATCH
# Tracks in the third gap: NA 214, VCAS 217, NG 220.
set mirror_right_pad [expr {$mirror_x + 90.0}]
set cascode_pad [expr {$cascode_x + 1.15}]

# VCAS over the top of lna_cascode, which has no met4, down onto its pad
core_via3 $mirror_right_pad 10
core_hwire metal4 10 $mirror_right_pad 217
core_via3 217 10
core_vwire metal3 217 10 40
core_via3 217 40
set vcas_pad_x [expr {$cascode_x + 27.75}]
core_hwire metal4 40 217 $vcas_pad_x
core_vwire metal4 $vcas_pad_x 36.4 40
core_via3 $vcas_pad_x 36.4
core_label VCAS metal3 216.4 20 217.6 21

# NA from bias_mirror up and over to the NA pad of match_caps
set caps_bottom [expr {$caps_top - 34.8}]
set na_pad_x [expr {$caps_x + 49.86}]
core_via3 $mirror_right_pad 31.5
core_hwire metal4 31.5 $mirror_right_pad 214
core_via3 214 31.5
core_vwire metal3 214 31.5 52
core_via3 214 52
core_hwire metal4 52 214 $na_pad_x
core_vwire metal3 $na_pad_x 52 [expr {$caps_bottom + 1.5}] 2.0
core_via3 $na_pad_x 52

# NG from the cascode straight up to the NG pad of match_caps
set ng_pad_x [expr {$caps_x + 112.08}]
core_via3 $cascode_pad 19.95
core_hwire metal4 19.95 $cascode_pad 220
core_via3 220 19.95
core_vwire metal3 220 19.95 [expr {$caps_bottom + 1.5}] 2.0

# VDD
# A met5 bus above the row, reached by stacks on each leaf's VDD strap.
set bus_y1 55.5
set bus_y2 58.5
core_paint metal5 36.5 $bus_y1 [expr {$load_x + 24.0}] $bus_y2
# The lna_power strap has via1 along its whole length, and a via2 stacked on it loses the
# contact below when the flat GDS is read back, so its stack sits on met2 run up above the cell.
core_paint metal2 36.5 21.2 40.0 26.5
core_stack 36.5 23.6 40.0 26.4
core_paint metal5 36.5 23.6 40.0 $bus_y2
core_stack [expr {$gm_x + 26.0}] 55.6 [expr {$gm_x + 29.5}] 58.4 metal3
core_stack [expr {$mirror_x + 4.0}] 45.1 [expr {$mirror_x + 7.5}] 47.9 metal3
core_paint metal5 [expr {$mirror_x + 4.0}] 45.1 [expr {$mirror_x + 7.5}] $bus_y2
core_stack [expr {$load_x + 20.5}] 15.1 [expr {$load_x + 24.0}] 17.8
core_paint metal5 [expr {$load_x + 20.5}] 15.1 [expr {$load_x + 24.0}] 95.0

# VDD up to band_switch, dropping to metal4 for its pin on the bottom edge
set switch_vdd_x $band_switch_pin(VDD)
core_paint metal4 [expr {$load_x + 20.5}] 92.6 [expr {$load_x + 24.0}] 95.0
core_paint via4 [expr {$load_x + 20.9}] 93.0 [expr {$load_x + 23.6}] 94.6
core_paint metal4 [expr {$switch_vdd_x - 0.6}] 92.6 [expr {$switch_vdd_x + 0.6}] [expr {$caps_top + 1.2}]

# VSS up to band_switch from the load strap
set switch_vss_x $band_switch_pin(VSS)
set vss_x1 [expr {$switch_vss_x - 1.0}]
set vss_x2 [expr {$switch_vss_x + 1.0}]
core_paint metal3 $vss_x1 1.9 $vss_x2 3.0
core_paint via2 [expr {$vss_x1 + 0.2}] 2.1 [expr {$vss_x2 - 0.2}] 2.9
core_paint metal4 $vss_x1 1.9 $vss_x2 [expr {$caps_top + 1.2}]
core_paint via3 [expr {$vss_x1 + 0.2}] 2.1 [expr {$vss_x2 - 0.2}] 2.8

# CORE PINS
# RFIN and NA leave on the left edge below band_switch, NB and NG on the right edge.
# Each supply is labelled along its whole strap.
core_label VDD metal5 36.5 $bus_y1 [expr {$load_x + 24.0}] $bus_y2 1
# The VSS strap is painted whole in the top cell, so that its label is not trimmed to a gap.
core_paint metal2 0 0 $core_right 2.0
core_label VSS metal2 0 0 $core_right 2.0 2
core_label EN metal3 0 10.5 2.0 12.5 3
set band_y [expr {$caps_top + $band_switch_pin(BAND)}]
core_label BAND metal3 [expr {$core_right - 3.0}] [expr {$band_y - 0.4}] $core_right [expr {$band_y + 0.4}] 4

core_paint metal3 0 75.0 [expr {$caps_x + 0.1}] 78.0
core_label RFIN metal3 0 75.0 3.0 78.0 5

core_paint metal3 [expr {$cascode_x + 25.9}] 26.0 $core_right 29.0
core_label RFOUT metal3 [expr {$core_right - 3.0}] 26.0 $core_right 29.0 6

foreach {net x} [list NA [expr {$caps_x + 20.0}] NG [expr {$caps_x + 112.08}]] {
    set x1 [expr {$x - 2.0}]
    set x2 [expr {$x + 2.0}]
    core_stack $x1 [expr {$caps_bottom + 0.1}] $x2 [expr {$caps_bottom + 2.9}] metal4
    if {$net eq "NA"} {
        core_paint metal5 $x1 $caps_bottom $x2 90.0
    } else {
        core_paint metal5 $x1 $caps_bottom $x2 $caps_top
    }
}
core_paint metal5 0 88.0 [expr {$caps_x + 22.0}] 90.0
core_label NA metal5 0 88.0 3.0 90.0 7

set nb_x [expr {$caps_x + 125.94}]
core_paint metal3 $nb_x [expr {$caps_top - 22.7}] [expr {$nb_x + 3.0}] $caps_top
core_paint metal3 [expr {$nb_x + 2.9}] 84.0 $core_right 87.0
core_label NB metal3 [expr {$core_right - 3.0}] 84.0 $core_right 87.0 8
set ng_y [expr {$caps_top + $band_switch_pin(NG)}]
core_label NG metal5 [expr {$core_right - 3.0}] [expr {$ng_y - 0.8}] $core_right [expr {$ng_y + 0.8}] 9
core_label NS metal3 [expr {$cascode_x + 7.305}] 0 [expr {$cascode_x + 13.305}] 3.0 10

select top cell
gds write guestband_core.gds
quit -noprompt
