# ---------------------------------------------------------------------------
# hacor_bg.tcl   Magic layout script of the clamp's bandgap reference
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# MOS rows are stacked from the bottom as in the reference's script: each
# row sits above its tap strip, column nets drop to metal2 tracks below it,
# gate nets rise to tracks above it, and a track ends on its net's metal3
# trunk left of the block. The resistor row and the PNP array sit on top,
# each in its own substrate ring. "-" marks a series node inside a device.
#
# Matching, distances between centroids:
#   Q0 against Q1 to Q8     0 um (Q0 in the middle of the 3 x 3 array)
#   MP1 against MP2         0 um (D A B B A D, one row, n-taps between)
#   MN1 against MN2         8.58 um, one above the other (four fingers in
#                           series each)
#   resistor units          one row of 66 at 1.89 um with a dummy at each
#                           end; every group is split in two halves that
#                           mirror about the row's centre, so RA, RB, RD,
#                           RU and RL all have their centroid there (0 um)

#       name   kind  w      l     nf  columns                gates
set row_a {
    MN1    n     4.0  20.0   4   {vm - - - vss}         vm
    MN3    n     1.85 20.0   1   {vss vg}               x
    MK     n     1.0   0.5   2   {sy vss x}             enb
}

set row_b {
    MN2    n     4.0  20.0   4   {x - - - vss}          vm
}

set row_s {
    MSS    n     0.42 20.0   4   {sy - - - vbg}         en
    MCX    n    20.0  20.0   4   {vss vss vss vss vss}  x
}

set row_c {
    MPT    p     4.0   4.0   1   {vddh tail}            vg
    MPD    p     4.0   4.0   1   {vddh vg}              vg
    MPP    p     4.0   4.0   7   {vddh vbg vddh vbg vddh vbg vddh vbg} vg
    MSC    p     8.0   4.0   1   {vddh sy}              vg
    MKG    p     1.0   0.5   1   {vddh vg}              en
    MSE    p     1.0   0.5   1   {vddh sk}              enb
    MSK    p     0.5  20.0   1   {sk x}                 sy
    MPS    p     4.0   4.0   1   {x vss}                na
}

set row_d {
    MDL    p    60.0  20.0   1   {vddh vddh}            vddh
    MP1L   p    60.0  20.0   1   {vm tail}              na
    MP2L   p    60.0  20.0   1   {tail x}               nb
    MP2R   p    60.0  20.0   1   {x tail}               nb
    MP1R   p    60.0  20.0   1   {tail vm}              na
    MDR    p    60.0  20.0   1   {vddh vddh}            vddh
}

# resistor units from the left: group, top net, bottom net; D is a dummy
# with both ends on vss. RL sets the level, so a unit more or less is one
# entry here and in the schematic's RL chain.
set units {
    D   vss  vss
    RL  vc   l1   RL  l2   l1   RL  l2   l3   RL  l4   l3   RL  l4   l5
    RL  l6   l5   RL  l6   l7   RL  l8   l7   RL  l8   l9   RL  l10  l9
    RL  l10  l11   RL  l12  l11   RL  l12  l13   RL  l14  l13   RL  l14  l15
    RL  l16  l15   RL  l16  l17   RL  l18  l17   RL  l18  l19   RL  l20  l19
    RL  l20  l21   RL  lx   l21
    RU  vc   u1    RU  u2   u1    RU  u2   ux
    RA  vc   a1    RA  a2   a1    RA  a2   a3    RA  ax   a3
    RB  vc   b1    RB  b2   b1    RB  b2   b3    RB  bx   b3
    RD  nb   d1    RD  ne   d1
    RB  bx   b7    RB  b6   b7    RB  b6   b5    RB  nb   b5
    RA  ax   a7    RA  a6   a7    RA  a6   a5    RA  na   a5
    RU  u5   ux    RU  u5   u4    RU  vbg  u4
    RL  lx   r1   RL  r2   r1   RL  r2   r3   RL  r4   r3   RL  r4   r5
    RL  r6   r5   RL  r6   r7   RL  r8   r7   RL  r8   r9   RL  r10  r9
    RL  r10  r11   RL  r12  r11   RL  r12  r13   RL  r14  r13   RL  r14  r15
    RL  r16  r15   RL  r16  r17   RL  r18  r17   RL  r18  r19   RL  r20  r19
    RL  r20  r21   RL  vss  r21
    D   vss  vss
}

# metal3 trunks, innermost first, 1 um apart from x = -2
set trunks {vss vbg vm x vg sy tail na nb en enb}

set pitch 0.6
set gap   1.2

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] primitives.tcl]

# MOS placement and rows, shared with the reference
source [file join [file dirname [info script]] rows.tcl]

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

drc off
snap internal
cellname create hacor_bg
load hacor_bg

# ---------------------------------------------------------------------------
# NMOS rows
# ---------------------------------------------------------------------------

set bottom 0.0
set y [row row_a n {vm vg sy x} {vm x enb} $row_a $bottom]
set y [row row_b n {x} {vm} $row_b $y]
set y [row row_s n {sy vbg} {en x} $row_s $y]
set ntop $y
set nright [expr {max($rowend(row_a), $rowend(row_b), $rowend(row_s)) + 1.2}]

foreach tapy $taps(n) {
    htap p $tapy 0.0 $nright
}
htap p $ntop 0.0 $nright
vtap p 0.0 $bottom $ntop
vtap p $nright $bottom $ntop

# ---------------------------------------------------------------------------
# PMOS rows: mirror and start-up, then the input pair
# ---------------------------------------------------------------------------

set pbottom [expr {$ntop + 4.0}]
set y [row row_c p {tail vg vbg sy sk x vss} {vg en enb sy na} $row_c $pbottom]

# The pair's fingers are 60 um tall, so n-tap strips stand between them to
# keep every p-diffusion within 15 um of a tap.
set gap 2.0
set ydtap $y
set y [row row_d p {vm tail x} {na nb} $row_d $y]
set ptop $y
foreach device {MDL MP1L MP2L MP2R MP1R} {
    vtap n [expr {[col $device 1] + 1.145}] $ydtap $ptop
}
set gap 1.2
set pright [expr {max($rowend(row_c), $rowend(row_d)) + 1.2}]

foreach tapy $taps(p) {
    htap n $tapy 0.0 $pright
}
htap n $ptop 0.0 $pright
vtap n 0.0 $pbottom $ptop
vtap n $pright $pbottom $ptop
rect nwell -1.0 [expr {$pbottom - 1.0}] [expr {$pright + 1.0}] [expr {$ptop + 1.0}]

# ---------------------------------------------------------------------------
# Resistor row
# ---------------------------------------------------------------------------
# Top nets that leave the row run on metal2 tracks above it, the crossing
# of RU's bottom ends (ux) on a track below it. Neighbouring ends on one
# net are strapped in first metal.

set count    [expr {[llength $units] / 3}]
set rpitch   1.89
set rlength  24.0
set rdlength 23.6
set head     [expr {$rlength / 2.0 + 1.0}]
set rbottom  [expr {$ptop + 3.0}]
set ry       [expr {$rbottom + 2.2 + 2 * $pitch + $head}]
set rx       [expr {1.2 + ($count - 1) * $rpitch / 2.0 + 0.7}]
set rright   [expr {$rx + ($count - 1) * $rpitch / 2.0 + 2.0}]
set rtracks  {vc ax bx nb ne na vbg vss lx}

# Three generator rows: RD's two units are a little shorter than the rest,
# which sets the zero temperature coefficient near 42 C.
set rdfirst [expr {[lsearch -exact $units RD] / 3}]
set rdlast  [expr {$rdfirst + 1}]
foreach {name first last length} [list RRL 0 [expr {$rdfirst - 1}] $rlength \
        RRD $rdfirst $rdlast $rdlength RRR [expr {$rdlast + 1}] [expr {$count - 1}] $rlength] {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name w 1.41 l $length \
        nx [expr {$last - $first + 1}] guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    set xc [expr {$rx + (($first + $last) / 2.0 - ($count - 1) / 2.0) * $rpitch}]
    getcell $def child 0 0 parent [grid $xc]um [grid $ry]um
    identify $name
    select clear
}

set index 0
foreach {group upper lower} $units {
    set x($index) [expr {$rx + ($index - ($count - 1) / 2.0) * $rpitch}]
    set top($index) $upper
    set low($index) $lower
    set length [expr {$group == "RD" ? $rdlength : $rlength}]
    set pad($index) [expr {$length / 2.0 + 1.0}]
    incr index
}

# every net's ends, top then bottom, the dummies left out
for {set k 1} {$k < $count - 1} {incr k} {
    lappend ends($top($k)) [list $k top]
    lappend ends($low($k)) [list $k low]
}

foreach net [array names ends] {
    set list $ends($net)
    if {[llength $list] == 2} {
        lassign $list first second
        lassign $first k1 side1
        lassign $second k2 side2
        if {$side1 == $side2 && abs($k1 - $k2) == 1} {
            set y [expr {$side1 == "top" ? $ry + $pad($k1) : $ry - $pad($k1)}]
            hwire m1 $y $x($k1) $x($k2) 0.4
            continue
        }
    }
    foreach end $list {
        lassign $end k side
        if {$side == "top"} {
            set y [expr {$ry + $head + 1.6 + $pitch * [lsearch -exact $rtracks $net]}]
            vwire m1 $x($k) [expr {$ry + $pad($k)}] [expr {$y + 0.1}] 0.3
        } else {
            set y [expr {$ry - $head - 1.6}]
            vwire m1 $x($k) [expr {$ry - $pad($k)}] [expr {$y - 0.1}] 0.3
        }
        via1 $x($k) $y
        lappend span(res,$y,$net) $x($k)
    }
}
set rtop [expr {$ry + $head + 1.6 + $pitch * [llength $rtracks] + 0.6}]

# ---------------------------------------------------------------------------
# PNP array
# ---------------------------------------------------------------------------
# Cells sit 7.2 um apart, so their collector rings and implants keep their
# spacing, with Q0 in the middle. Bases and collectors reach vss on
# first-metal lines across each row, and emitters join on metal2.

set ax [expr {$rright + 3.0}]
set ay [expr {$rbottom + 3.0}]
set qpitch 7.2
set names {Q1 Q2 Q3 Q4 Q0 Q5 Q6 Q7 Q8}
set index 0
for {set j 0} {$j < 3} {incr j} {
    for {set i 0} {$i < 3} {incr i} {
        set name [lindex $names $index]
        set qx [expr {$ax + $i * $qpitch}]
        set qy [expr {$ay + $j * $qpitch}]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
        set def [instance list celldef $name]
        select cell $name
        delete
        getcell $def child 0 0 parent [grid $qx]um [grid $qy]um
        identify $name
        select clear
        set emitter [expr {$name == "Q0" ? "na" : "ne"}]
        pin $emitter locali [expr {$qx + 3.39}] [expr {$qy + 3.39}]
        pin vss locali [expr {$qx + 3.245}] [expr {$qy + 5.61}]
        pin vss locali [expr {$qx + 3.3175}] [expr {$qy + 6.3825}]
        foreach {dx dy} {3.315 5.575 3.115 6.31} {
            square [expr {$qx + $dx}] [expr {$qy + $dy}] 0.085
            sky130::mcon_draw
        }
        via1 [expr {$qx + 3.35}] [expr {$qy + 3.35}]
        incr index
    }
    foreach y {5.575 6.31} {
        hwire m1 [expr {$ay + $j * $qpitch + $y}] [expr {$ax - 1.5}] \
            [expr {$ax + 2 * $qpitch + 3.35}] 0.23
    }
}
set aright [expr {$ax + 3 * $qpitch}]
set atop   [expr {$ay + 3 * $qpitch}]

# eight emitters on metal2: bottom and top rows across, outer columns up
foreach j {0 2} {
    hwire m2 [expr {$ay + $j * $qpitch + 3.35}] [expr {$ax + 3.35}] \
        [expr {$ax + 2 * $qpitch + 3.35}] 0.4
}
foreach i {0 2} {
    vwire m2 [expr {$ax + $i * $qpitch + 3.35}] [expr {$ay + 3.35}] \
        [expr {$ay + 2 * $qpitch + 3.35}] 0.4
}

# vss lines down the array's left side to the ring
vwire m1 [expr {$ax - 1.5}] [expr {$ay - 1.5}] [expr {$ay + 2 * $qpitch + 6.31}] 0.4

# Q0 up on metal3 to the na track, the left column up to the ne track
set q0x [expr {$ax + $qpitch + 3.35}]
set q0y [expr {$ay + $qpitch + 3.35}]
via2 $q0x $q0y
set nay [expr {$ry + $head + 1.6 + $pitch * [lsearch -exact $rtracks na]}]
set ney [expr {$ry + $head + 1.6 + $pitch * [lsearch -exact $rtracks ne]}]
vwire m3 $q0x $q0y $nay 0.4
via2 $q0x $nay
lappend span(res,$nay,na) $q0x
set nex [expr {$ax + 3.35}]
via2 $nex [expr {$ay + 2 * $qpitch + 3.35}]
vwire m3 $nex [expr {$ay + 2 * $qpitch + 3.35}] $ney 0.4
via2 $nex $ney
lappend span(res,$ney,ne) $nex

# substrate rings: resistor row and PNP array
set ringtop [expr {max($rtop, $atop + 1.5)}]
htap p $rbottom 0.0 [expr {$aright + 1.5}]
htap p $ringtop 0.0 [expr {$aright + 1.5}]
vtap p 0.0 $rbottom $ringtop
vtap p $rright $rbottom $ringtop
vtap p [expr {$aright + 1.5}] $rbottom $ringtop
hwire m1 [expr {$ay - 1.5}] [expr {$ax - 1.5}] $rright 0.4

# dummies to the ring
foreach k [list 0 [expr {$count - 1}]] {
    vwire m1 $x($k) [expr {$ry + $head}] $ringtop 0.4
    vwire m1 $x($k) [expr {$ry - $head}] $rbottom 0.4
}

# ---------------------------------------------------------------------------
# Filter capacitor over the NMOS rows
# ---------------------------------------------------------------------------
# The top plate (metal4) is vbg and the bottom plate (metal3) vss.

set cx 12.0
set cy 2.0
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CF w 22.0 l 22.0
set def [instance list celldef CF]
select cell CF
delete
getcell $def child 0 0 parent [grid [expr {$cx + 11.0}]]um [grid [expr {$cy + 11.0}]]um
identify CF
select clear

# ---------------------------------------------------------------------------
# Tracks and trunks
# ---------------------------------------------------------------------------

set index 0
foreach net $trunks {
    set trunkx($net) [expr {-2.0 - $index}]
    incr index
}

# vss reaches its trunk from the NMOS top strip and the resistor ring's
# bottom strip, and the capacitor's bottom plate on metal3
foreach {net y} [list vss $ntop vss $rbottom] {
    hwire m1 $y $trunkx($net) 0.0 0.23
    via1 $trunkx($net) $y
    via2 $trunkx($net) $y
    lappend trunky($net) $y
}

foreach key [array names span] {
    lassign [split $key ,] name y net
    set xs $span($key)
    if {[info exists trunkx($net)]} {
        lappend xs $trunkx($net)
        via2 $trunkx($net) $y
        lappend trunky($net) $y
    }
    set xs [lsort -real $xs]
    hwire m2 $y [expr {[lindex $xs 0] - 0.1}] [expr {[lindex $xs end] + 0.1}] 0.3
}

rect m3 [expr {$trunkx(vss) - 0.2}] [expr {$cy + 10.0}] [expr {$cx + 1.0}] [expr {$cy + 12.0}]
lappend trunky(vss) [expr {$cy + 11.0}]

foreach net [array names trunky] {
    set ys [lsort -real $trunky($net)]
    set trunkend($net) [expr {[lindex $ys 0] - 1.0}]
    vwire m3 $trunkx($net) $trunkend($net) [expr {[lindex $ys end] + 0.1}]
}

# top plate over to the vbg trunk on metal4
set vbgy $trunkend(vbg)
via3 $trunkx(vbg) $vbgy
hwire m4 $vbgy $trunkx(vbg) [expr {$cx + 11.0}] 1.0
vwire m4 [expr {$cx + 11.0}] $vbgy [expr {$cy + 11.0}] 1.0

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

foreach net {vbg en enb} {
    pin $net metal3 $trunkx($net) [expr {$trunkend($net) + 0.3}]
}
pin vddh metal1 0.3 $pbottom
pin vss  metal1 0.3 $bottom

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

file mkdir build/layout
gds write build/layout/hacor_bg.gds
quit -noprompt
