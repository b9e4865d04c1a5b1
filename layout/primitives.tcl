# ---------------------------------------------------------------------------
# primitives.tcl   Boxes, vias, wires, taps and labels for layouts
# ---------------------------------------------------------------------------
# Sourced by each block's layout script. Coordinates are in um and snap to
# the 5 nm grid.

proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {x y half} {
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
}

proc via1 {x y} { square $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { square $x $y 0.14; sky130::via2_draw }
proc via3 {x y} { square $x $y 0.16; sky130::via3_draw }

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# tap strip: mvnsd in the well (kind n) or mvpsd in the substrate (kind p),
# strapped in first metal along its whole length
proc tap {kind x1 y1 x2 y2} {
    if {$kind == "n"} {
        set diffusion mvnsd
        set contact mvnsc
    } else {
        set diffusion mvpsd
        set contact mvpsc
    }
    rect $diffusion $x1 $y1 $x2 $y2

    # Contacts stop 0.6 um short of each end, so strips can cross or meet
    # without their contact rows coming closer than the contact spacing.
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        set cx1 [expr {$x1 + 0.6}]
        set cx2 [expr {$x2 - 0.6}]
        set cy1 [expr {$y - 0.085}]
        set cy2 [expr {$y + 0.085}]
        rect li [expr {$cx1 - 0.08}] $cy1 [expr {$cx2 + 0.08}] $cy2
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set cx1 [expr {$x - 0.085}]
        set cx2 [expr {$x + 0.085}]
        set cy1 [expr {$y1 + 0.6}]
        set cy2 [expr {$y2 - 0.6}]
        rect li $cx1 [expr {$cy1 - 0.08}] $cx2 [expr {$cy2 + 0.08}]
        rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }
    rect $contact $cx1 $cy1 $cx2 $cy2
    box values [grid $cx1]um [grid $cy1]um [grid $cx2]um [grid $cy2]um
    sky130::mcon_draw
}

# horizontal and vertical strips of 0.41 um centred on a line
proc htap {kind y x1 x2} { tap $kind $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}] }
proc vtap {kind x y1 y2} { tap $kind [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2 }

# value of a device's table entry; each script keeps its devices in dev
proc param {name key} {
    global dev
    return [dict get $dev($name) $key]
}

# centre of source/drain column k of a generator device (k = 0 .. nf)
proc col {name k} {
    set pitch [expr {[param $name l] + 0.29}]
    return [expr {[param $name x] + ($k - [param $name nf] / 2.0) * $pitch}]
}

# port label on metal at one point
proc pin {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}
