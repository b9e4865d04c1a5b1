# ---------------------------------------------------------------------------
# rows.tcl   MOS placement and rows of the reference and the bandgap
# ---------------------------------------------------------------------------
# Sourced after primitives.tcl. The calling script sets pitch and gap and
# keeps dev, sizes, span, taps and rowend.

# ---------------------------------------------------------------------------
# Device placement and geometry
# ---------------------------------------------------------------------------
# The generators centre the gate at the cell origin in x. In y the
# diffusion centre sits 0.18 um (pfet) or 0.155 um (nfet) below it when
# only the top gate contact is drawn.

# one device with its diffusion's lower left corner at (x, base); returns
# the right edge of the diffusion
proc place {name kind w l nf x base} {
    global dev sizes
    if {$kind == "p"} {
        set device sky130::sky130_fd_pr__pfet_g5v0d10v5
        set below 0.18
        set contact 0.32
    } else {
        set device sky130::sky130_fd_pr__nfet_g5v0d10v5
        set below 0.155
        set contact 0.275
    }
    set width [expr {$nf * $l + ($nf + 1) * 0.29}]
    set xc [grid [expr {$x + $width / 2.0}]]
    box values 0 0 0 0
    magic::gencell $device $name w [format %.2f $w] l [format %.2f $l] nf $nf guard 0 botc 0
    set def [instance list celldef $name]

    # The generator names a cell by a 30-bit hash of its parameters and
    # reuses any cell of that name. A collision would draw one device with
    # another's sizes, so the script stops on one.
    if {[info exists sizes($def)] && $sizes($def) != [list $w $l $nf]} {
        error "$name: generator cell $def already holds $sizes($def)"
    }
    set sizes($def) [list $w $l $nf]

    select cell $name
    delete
    getcell $def child 0 0 parent ${xc}um [grid [expr {$base + $w / 2.0 + $below}]]um
    identify $name
    select clear
    set dev($name) [dict create l $l nf $nf x $xc top [expr {$base + $w}] \
        gate [expr {$base + $w + $contact}]]
    return [expr {$x + $width}]
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# A row is drawn above its tap strip at height tapy and returns the height
# of the next strip. Each track's extent is kept in span(row,y,net) and
# drawn once every row is in place.

proc row {name kind lower upper devices tapy} {
    global pitch gap span taps rowend
    set rail [expr {$kind == "p" ? "vddh" : "vss"}]
    set base [expr {$tapy + 1.0 + $pitch * [llength $lower]}]
    lappend taps($kind) $tapy

    set x 1.2
    set gatemax $base
    foreach {device type w l nf columns gates} $devices {
        set x [expr {[place $device $type $w $l $nf $x $base] + $gap}]
        set gatemax [expr {max($gatemax, [param $device gate])}]
    }
    set rowend($name) [expr {$x - $gap}]

    # columns: rail down to the tap strip, other nets to their track
    foreach {device type w l nf columns gates} $devices {
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $columns $k]
            set x [col $device $k]
            if {$net == "-"} {
                continue
            } elseif {$net == $rail} {
                vwire m1 $x $tapy [expr {$base + 0.1}] 0.23
            } else {
                set y [expr {$base - 0.7 - $pitch * [lsearch -exact $lower $net]}]
                vwire m1 $x [expr {$y - 0.1}] [expr {$base + 0.1}] 0.23
                via1 $x $y
                lappend span($name,$y,$net) $x
            }
        }
    }

    # gates: one bar over each run of fingers on the same net
    foreach {device type w l nf columns gates} $devices {
        set gatey [param $device gate]
        set first 0
        for {set f 0} {$f < $nf} {incr f} {
            set net [lindex $gates [expr {[llength $gates] == 1 ? 0 : $f}]]
            set next [lindex $gates [expr {[llength $gates] == 1 ? 0 : $f + 1}]]
            if {$f < $nf - 1 && $next == $net} continue
            set x1 [expr {[col $device $first] + 0.145}]
            set x2 [expr {[col $device [expr {$f + 1}]] - 0.145}]
            if {$net == $rail} {
                # dummy: the bar runs over to the first column and down it
                set x1 [expr {[col $device 0] - 0.115}]
                vwire m1 [col $device 0] [param $device top] $gatey 0.23
            } else {
                set x [expr {($x1 + $x2) / 2.0}]
                set y [expr {$gatemax + 0.7 + $pitch * [lsearch -exact $upper $net]}]
                vwire m1 $x $gatey [expr {$y + 0.1}] 0.26
                via1 $x $y
                lappend span($name,$y,$net) $x
            }
            rect m1 $x1 [expr {$gatey - 0.115}] $x2 [expr {$gatey + 0.115}]
            set first [expr {$f + 1}]
        }
    }
    return [expr {$gatemax + 0.9 + $pitch * [llength $upper]}]
}
