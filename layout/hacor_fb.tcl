# ---------------------------------------------------------------------------
# hacor_fb.tcl   Magic layout script of the feedback divider
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# The fifteen units and the two dummies are one generator row of 17, so the
# implants of neighbouring units merge. Positions count from the left dummy
# at 0, at the generator's pitch of 1.89 um (0.48 um between units).
#
# Matching:
#   RA1 .. RA10   positions 2 3 5 6 7 9 10 11 13 14   centroid 8
#   RB1 RB2       positions 4 12                      centroid 8
#   RC1 .. RC3    positions 1 8 15                    centroid 8
#   RDA RDB       positions 0 16, every terminal on vss
#   MS3 MS5       side by side right of the row, sources joined on fb
#
# The lead network sits right of the switches: RL stands beside the row
# from the tap3 track down to the bottom of the ring, and CL below Cf
# takes fb3 on its top plate.

#     position  unit   top   bottom
set units {
    0           RDA    vss   vss
    1           RC1    fb5   c1
    2           RA1    out   a1
    3           RA2    a2    a1
    4           RB2    fb5   b1
    5           RA3    a2    a3
    6           RA4    a4    a3
    7           RA5    a4    a5
    8           RC2    c2    c1
    9           RA6    a6    a5
    10          RA7    a6    a7
    11          RA8    a8    a7
    12          RB1    tap3  b1
    13          RA9    a8    a9
    14          RA10   tap3  a9
    15          RC3    c2    vss
    16          RDB    vss   vss
}

# metal2 tracks above (top) and below (bottom) the row, counted outwards
#    net   track
set tracks {
    a1     1
    a3     1
    a5     1
    a7     1
    a9     1
    c1     2
    b1     3
    a2     1
    a4     1
    a6     1
    a8     1
    fb5    2
    c2     3
    tap3   4
    out    5
}

#      unit  w     l       x      y
set resistor {
    row      1.41  86.0    19.12  0.0
}
set lead {
    RL       0.35  106.0   52.0   0.0
}

#      name  w     l     x      y      tap
set switches {
    MS5      10.0  2.0   40.0   40.0   fb5
    MS3      10.0  2.0   45.0   40.0   tap3
}

# MIMs: w, l and centre
set cap  {CF 7.0  7.0  44.0  22.0}
set lcap {CL 10.0 10.0 43.5 -44.0}

# unit pitch, terminal pads at +-pad (RL's at +-leadpad), first track, ring
set pitch       1.89
set pad         44.0
set leadpad     54.0
set track0      45.4
set vss(top)    57.0
set vss(bottom) -57.0
set ringleft    1.6
set ringright   54.5

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] primitives.tcl]

# one generator cell with its origin at (x, y)
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell $device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

proc unitx {position} {
    global rowx pitch units
    set count [expr {[llength $units] / 4}]
    return [expr {$rowx + ($position - ($count - 1) / 2.0) * $pitch}]
}

proc tracky {side track} {
    global track0
    set y [expr {$track0 + $track}]
    return [expr {$side == "top" ? $y : -$y}]
}

# left and right columns of a one-finger switch
proc column {name side} {
    global switch
    lassign $switch($name) x y w l
    set offset [expr {($l + 0.29) / 2.0}]
    return [expr {$side == "left" ? $x - $offset : $x + $offset}]
}

proc gatey {name} {
    global switch
    lassign $switch($name) x y w l
    return [expr {$y + $w / 2.0 + 0.275}]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

drc off
snap internal
cellname create hacor_fb
load hacor_fb

lassign $resistor name w l rowx rowy
place $name sky130::sky130_fd_pr__res_high_po_1p41 $rowx $rowy \
    w $w l $l nx [expr {[llength $units] / 4}] guard 0

# The generator centres the gate in x and puts the diffusion centre
# 0.155 um below the cell origin when only the top gate contact is drawn.
foreach {name w l x y tap} $switches {
    place $name sky130::sky130_fd_pr__nfet_g5v0d10v5 $x [expr {$y + 0.155}] \
        w $w l $l nf 1 guard 0 botc 0
    set switch($name) [list $x $y $w $l]
}

lassign $cap name w l capx capy
place $name sky130::sky130_fd_pr__cap_mim_m3_1 $capx $capy w $w l $l

lassign $lead name w l leadx leady
place $name sky130::sky130_fd_pr__res_high_po_0p35 $leadx $leady w $w l $l guard 0

lassign $lcap name w l lcapx lcapy
place $name sky130::sky130_fd_pr__cap_mim_m3_1 $lcapx $lcapy w $w l $l

# ---------------------------------------------------------------------------
# Guard ring round the row and the switches
# ---------------------------------------------------------------------------

htap p $vss(top)    $ringleft $ringright
htap p $vss(bottom) $ringleft $ringright
vtap p $ringleft  $vss(bottom) $vss(top)
vtap p $ringright $vss(bottom) $vss(top)

# strip beside the switches
# RL moved the ring's right side beyond the switches' 15 um latch-up reach.
vtap p 48.8 34.0 46.0

# ---------------------------------------------------------------------------
# Series chain
# ---------------------------------------------------------------------------
# Each terminal pad gets a first-metal stub out to its net's metal2 track,
# or to the ring for vss.

foreach {position unit top bottom} $units {
    set x [unitx $position]
    foreach side {top bottom} net [list $top $bottom] {
        set sign [expr {$side == "top" ? 1 : -1}]
        if {$net == "vss"} {
            vwire m1 $x [expr {$sign * $pad}] $vss($side)
            continue
        }
        set y [tracky $side [dict get $tracks $net]]
        vwire m1 $x [expr {$sign * $pad}] $y
        via1 $x $y
        lappend span($net) $x
        set netside($net) $side
    }
}

# tap3 and fb5 run on to their switches, tap3 on to RL, out on to Cf
set outx 48.0
foreach {name w l x y tap} $switches {
    lappend span($tap) [column $name left]
}
lappend span(tap3) $leadx
lappend span(out) $outx

foreach net [array names span] {
    set list [lsort -real $span($net)]
    set y [tracky $netside($net) [dict get $tracks $net]]
    hwire m2 $y [lindex $list 0] [lindex $list end]
}

# ---------------------------------------------------------------------------
# Switches: tap3 and fb5 on the left columns, fb on the right
# ---------------------------------------------------------------------------

set tapvia   42.0
set fbbar    37.0

foreach {name w l x y tap} $switches {
    set left [column $name left]
    vwire m2 $left [tracky top [dict get $tracks $tap]] $tapvia
    via1 $left $tapvia
    via1 [column $name right] $fbbar
}
hwire m2 $fbbar [column MS5 right] [column MS3 right]

# gate bars over the generators' contacts, for the labels
foreach name {MS5 MS3} {
    hwire m1 [gatey $name] [expr {[column $name left] + 0.145}] \
        [expr {[column $name right] - 0.145}] 0.23
}

# ---------------------------------------------------------------------------
# Cf: top plate (metal4) on fb, bottom plate (metal3) on out
# ---------------------------------------------------------------------------

# fb comes down to the top plate in metal4, and out down the right edge of
# the bottom plate in metal3.
set fbx 43.5
via2 $fbx $fbbar
hwire m3 $fbbar [expr {$fbx - 0.2}] [expr {$fbx + 0.2}] 0.6
via3 $fbx $fbbar
vwire m4 $fbx $fbbar $capy 0.6

via2 $outx [tracky top [dict get $tracks out]]
vwire m3 $outx [tracky top [dict get $tracks out]] $lcapy 1.0

# ---------------------------------------------------------------------------
# Lead: RL from tap3 to fb3, CL with fb3 on its top plate and out below
# ---------------------------------------------------------------------------

# out already reaches CL's bottom plate on its way down past Cf.
set tap3y [tracky top [dict get $tracks tap3]]
vwire m1 $leadx $leadpad $tap3y
via1 $leadx $tap3y

# fb3 enters CL's top plate from below, clear of the bottom plate's metal4
# strip on the right edge of CL.
set fb3y [expr {-$leadpad - 1.2}]
vwire m1 $leadx [expr {-$leadpad}] $fb3y
via1 $leadx $fb3y
via2 $leadx $fb3y
hwire m3 $fb3y [expr {$leadx - 0.3}] [expr {$leadx + 0.3}] 0.6
via3 $leadx $fb3y
hwire m4 $fb3y $leadx $lcapx 0.6
vwire m4 $lcapx $fb3y $lcapy 0.6

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

pin out metal3 $outx 30.0
pin fb3 metal4 $lcapx [expr {$fb3y + 1.0}]
pin fb  metal2 [expr {$fbx - 1.0}] $fbbar
pin g5  metal1 [lindex $switch(MS5) 0] [gatey MS5]
pin g5b metal1 [lindex $switch(MS3) 0] [gatey MS3]
pin vss metal1 $ringleft $vss(bottom)

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/hacor_fb.gds
quit -noprompt
