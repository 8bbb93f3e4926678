# Drawing procedures shared by bias_gm and bias_mirror.

# HELPERS
proc bias_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc bias_paint {layer x1 y1 x2 y2} {
    set x1 [bias_grid $x1]
    set y1 [bias_grid $y1]
    set x2 [bias_grid $x2]
    set y2 [bias_grid $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via areas with the metal enclosures that Magic leaves out
proc bias_via1 {x1 y1 x2 y2} {
    bias_paint via1 $x1 $y1 $x2 $y2
    bias_paint m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    bias_paint m2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
}

proc bias_via2 {x1 y1 x2 y2} {
    bias_paint via2 $x1 $y1 $x2 $y2
    bias_paint m2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    bias_paint m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.025}] [expr {$x2 + 0.05}] [expr {$y2 + 0.025}]
}

# Single vias
proc bias_v1 {x y} {
    bias_via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bias_v2 {x y} {
    bias_via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Wires on a centre line
proc bias_hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    bias_paint $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc bias_vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    bias_paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Tap ring on a centre line
proc bias_ring {diffusion contact x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    foreach {a b c d} [list \
            [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}] \
            [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}] \
            [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}] \
            [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]] {
        bias_paint $diffusion $a $b $c $d
        bias_paint li $a $b $c $d
        bias_paint m1 $a $b $c $d
    }
    foreach {a b c d} [list \
            [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}] \
            [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}] \
            [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}] \
            [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]] {
        bias_paint $contact $a $b $c $d
        bias_paint mcon $a $b $c $d
    }
}

# Supply strap and port
proc bias_strap {name x1 y1 x2 y2} {
    foreach layer {m1 m2 m3} {
        bias_paint $layer $x1 $y1 $x2 $y2
    }
    bias_via1 [expr {$x1 + 0.6}] [expr {$y1 + 0.8}] [expr {$x2 - 0.6}] [expr {$y2 - 0.8}]
    bias_via2 [expr {$x1 + 0.6}] [expr {$y1 + 0.8}] [expr {$x2 - 0.6}] [expr {$y2 - 0.8}]
    bias_port $name m3 $x1 $y1 $x2 $y2
}

proc bias_port {name layer x1 y1 x2 y2} {
    bias_paint $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Stub and via1 beside a strip
proc bias_stub {side strip_edge y} {
    if {$side eq "right"} {
        bias_paint m1 [expr {$strip_edge - 0.01}] [expr {$y - 0.13}] [expr {$strip_edge + 0.62}] [expr {$y + 0.13}]
        bias_v1 [expr {$strip_edge + 0.44}] $y
        return [expr {$strip_edge + 0.44}]
    }
    bias_paint m1 [expr {$strip_edge - 0.62}] [expr {$y - 0.13}] [expr {$strip_edge + 0.01}] [expr {$y + 0.13}]
    bias_v1 [expr {$strip_edge - 0.44}] $y
    return [expr {$strip_edge - 0.44}]
}

# Gate pad to via1
proc bias_gate_up {x pad_top} {
    bias_paint m1 [expr {$x - 0.18}] [expr {$pad_top - 0.1}] [expr {$x + 0.18}] [expr {$pad_top + 0.3}]
    bias_v1 $x [expr {$pad_top + 0.25}]
    return [expr {$pad_top + 0.25}]
}

# Kit device cell under the cell prefix
# A device cell that another leaf already made with the same parameters keeps its name.
proc bias_device {prefix name generator args} {
    global bias_cell
    set before [cellname list allcells]
    set instance ${prefix}_gen_$name
    box values 0 0 0 0
    set parameters [dict merge [sky130::${generator}_defaults] $args]
    magic::gencell sky130::$generator $instance {*}$parameters
    set def [instance list celldef $instance]
    select cell $instance
    delete
    select clear
    if {[lsearch -exact $before $def] < 0} {
        cellname rename $def ${prefix}_$name
        set def ${prefix}_$name
    }
    set bias_cell($prefix,$name) $def
}

# Device placed by its own origin
proc bias_place {prefix name x y {orientation ""}} {
    global bias_cell
    set x [bias_grid $x]
    set y [bias_grid $y]
    if {$orientation eq ""} {
        getcell $bias_cell($prefix,$name) child 0 0 parent ${x}um ${y}um
    } else {
        getcell $bias_cell($prefix,$name) $orientation child 0 0 parent ${x}um ${y}um
    }
    select clear
}

# Straight tap strip with its contacts along the middle
proc bias_tap {diffusion contact x1 y1 x2 y2} {
    foreach layer [list $diffusion li m1] {
        bias_paint $layer $x1 $y1 $x2 $y2
    }
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        set area [list [expr {$x1 + 0.3}] [expr {$middle - 0.085}] [expr {$x2 - 0.3}] [expr {$middle + 0.085}]]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        set area [list [expr {$middle - 0.085}] [expr {$y1 + 0.3}] [expr {$middle + 0.085}] [expr {$y2 - 0.3}]]
    }
    bias_paint $contact {*}$area
    bias_paint mcon {*}$area
}
